# Benchmarks

`bench/time_tables.sh` builds every lookup table into build/bench/tables with two ngspice jobs pinned
to cores 0 and 1, and prints the wall time, the cores it used and `nproc`. It is a benchmark, not a
test. Run it when nothing else heavy runs (the target is 5 minutes on two cores).
