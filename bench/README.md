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

`bench/resistor_choice.py` compares res_high_po with res_generic_nd as the bias resistor (LNA document,
Bias resistor kind). It runs seven seeded optuna TPE searches of 4000 trials on the model with the
layout estimate, one for res_high_po and one for res_generic_nd at 0.5, 1 and 2 um with the kit's
width term and with it reversed. For the reversed case it writes a copy of the kit's rndiff line,
runs the passives deck with it and builds build/choice/tables_reversed. It prints each search's
front (least worst-corner NF at a worst-corner Idd of 200, 225 and 250 uA), picks the kind and runs
the best trial of each kind at 225 uA on the rf, dc and enable benches at nine corners. Everything
it writes goes to build/choice, and its report to bench/resistor_choice_results.txt, whose first
line names the commit. Run it as `taskset -c 2-5 .venv/bin/python bench/resistor_choice.py`. It
took 1637 s on those four cores (nproc 8), of which 1545 s were the searches in four processes.
With `--reuse` it reads the saved searches back and repeats only the pick and the benches.

`bench/resistor_crossing.py` runs the model with the poly resistors at one resistor corner and the
n+ diffusion resistor at the other, for today's sizing and the rbias_nd case, on the transistor
tables of a locked corner (LNA document, Resistor corners crossed). It measures the passives decks it
needs into build/crossing and repeats one crossing with ngspice's dc bench, whose kit parameter
file for the resistors is copied there with the n+ sheet line of the other corner. It exits
non-zero when the model's margin lies more than 10 mV from ngspice's, and writes
bench/resistor_crossing_results.txt. It takes about 4 s on one core.

`bench/candidate_variants.py` runs the res_high_po candidate of the choice at 225 uA and hand
variants of it on the model at the locked corners and at ss_hot_res_low, ff_hot_res_high and
ff_cold_res_high, and writes bench/candidate_variants_results.txt (LNA document, The drawn kind and
its sizing). It takes about 10 s on one core.
