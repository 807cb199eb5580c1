# Width vector without its log row
set sizes {
    g_n {w 0.44}
    g_p {w 0.70 flavour pfet_01v8}
}
