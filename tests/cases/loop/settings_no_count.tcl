# Loop settings without a count
set loop {
    start {g_n 0.46 g_p 0.80}
    patterns {all {}}
    short_count 5 seed 1 reference "" core_s 10
}
