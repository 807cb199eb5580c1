# Width vector that row 1 of least_first.csv does not hold
set sizes {
    g_n {w 0.46}
    g_p {w 0.70 flavour pfet_01v8}
}
set log_row 1
