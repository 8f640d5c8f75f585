[[bench]]
name = "bench_a"
deck = "benches/bench_a.sp"

[[bench]]
name = "bench_b"
deck = "benches/bench_b.sp"
