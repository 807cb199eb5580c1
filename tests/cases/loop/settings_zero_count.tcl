# Loop settings with a count of zero
set loop {
    start {g_n 0.46 g_p 0.80}
    patterns {all {}}
    count 0 short_count 5 seed 1 reference "" core_s 10
}
