# Width vector of row 3 of least_first.csv, which is infeasible
set sizes {
    g_n {w 0.70}
    g_p {w 0.80 flavour pfet_01v8}
}
set log_row 3
