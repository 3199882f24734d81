# Benchmarks

`bench/time_tables.sh` builds every lookup table into build/bench/tables with two ngspice jobs pinned
to cores 0 and 1, and prints the wall time, the cores it used and `nproc`. It is a benchmark, not a
test. Run it when nothing else heavy runs (the target is 5 minutes on two cores).

`bench/time_model.py` times the LNA model against the rf bench that it predicts. It calls
`clenza.lna.predict.every_corner` on design/lna/sizing.toml at every corner of
signoff/corners.limits.toml, once to warm up and then 20 times (`--repeats` sets the count), and
prints the median. It then runs `signoff sim signoff/lna.toml rf --corner tt --schematic --samples 0`
once and prints its wall time, the ratio of the two, `nproc`, the Python version and the commit. The
target is 50 ms for the four corners, because the sizer calls the model thousands of times. It exits
non-zero when the model raises or the bench run fails or prints no figures. `--layout` chooses the
layout's share in the model: the per-slice estimate (the default, as the sizer holds NF on it), none,
or the extraction in build/extracted/lna.spice.

`bench/layout_prediction.py` prints the model's figures beside the rf bench's at tt and ss_hot, on
the schematic and on the extraction, for the LNA and for the held-out second sizing
(tests/cases/lna/estimate/sizing.toml, twelve slices a side, built by `make second`). For the
second sizing it adds the per-slice estimate. It reads the LNA's extraction from
build/estimate/lna.spice, which `make estimate` writes.
