# Width vector of row 1 of least_first.csv
set sizes {
    g_n {w 0.44}
    g_p {w 0.70 flavour pfet_01v8}
}
set log_row 1
