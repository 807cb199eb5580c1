# Loop settings with four flavour patterns
set loop {
    start {g_n 0.46 g_p 0.80}
    patterns {all {} one {g_p} two {g_p} three {g_p}}
    count 30 short_count 5 seed 1 reference "" core_s 10
}
