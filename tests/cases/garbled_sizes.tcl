# Width vector with an unclosed brace
set sizes {
    inv_n {w 0.42}
    inv_p {w 1.00 flavour pfet_01v8
}
