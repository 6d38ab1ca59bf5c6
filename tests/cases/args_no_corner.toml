# Configuration with no corner, for tests/args.test
kind = "models"

[[bench]]
name = "sim"
deck = "bench/sim.sp"
