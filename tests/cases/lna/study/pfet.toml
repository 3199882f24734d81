# pfet_01v8_lvt input pair for the input-device study, in the format of design/lna/sizing.toml.
# The cascode gates sit on ground and the loads go to ground. The tail reference (mtr) and the gate
# bias replica (mvb) are pfets on the core rail, fed by nfet sinks (mpt, mpv) mirrored from the
# generator's nb; the generator rows are the project's and the study does not simulate them.
# Found with `run_study.py search pfet 300`, then rvb.l and rl.l set with `run_study.py point` runs.

[lna]
input = "pfet"

[device.m1]
model = "pfet_01v8_lvt"
w = 5.0
l = 0.35
nf = 2
count = 14

[device.m2]
model = "pfet_01v8_lvt"
w = 5.0
l = 0.5
nf = 2
count = 8

[device.mt]
model = "pfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 2
count = 5

[device.mtr]
model = "pfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 1
count = 1

[device.mvb]
model = "pfet_01v8_lvt"
w = 5.0
l = 0.35
nf = 2
count = 1

[device.mbn]
model = "nfet_01v8_lvt"
w = 3.0
l = 1.0
nf = 2
count = 1

[device.mbk]
model = "nfet_01v8_lvt"
w = 3.0
l = 1.0
nf = 2
count = 4

[device.mbp]
model = "pfet_01v8_lvt"
w = 2.0
l = 1.0
nf = 2
count = 1

[device.mpt]
model = "nfet_01v8_lvt"
w = 3.0
l = 1.0
nf = 2
count = 2

[device.mpv]
model = "nfet_01v8_lvt"
w = 3.0
l = 1.0
nf = 2
count = 1

[device.mota]
model = "nfet_01v8_lvt"
w = 3.75
l = 1.0
nf = 1
count = 1

[device.msu]
model = "pfet_01v8_lvt"
w = 0.42
l = 20
nf = 1
count = 1

[device.msd]
model = "nfet_01v8_lvt"
w = 3
l = 1.0
nf = 2
count = 1

[device.msi]
model = "nfet_01v8_lvt"
w = 1.0
l = 1.0
nf = 1
count = 1

[device.mh]
model = "pfet_01v8"
w = 5.0
l = 0.25
nf = 16
count = 1

[device.mip]
model = "pfet_01v8"
w = 2.0
l = 0.25
nf = 1
count = 1

[device.min]
model = "nfet_01v8"
w = 1.0
l = 0.25
nf = 1
count = 1

[resistor.rl]
kind = "high_po"
w = 0.69
l = 5.3

[resistor.rb]
kind = "high_po"
w = 0.35
l = 24.73

[resistor.rd]
kind = "high_po"
w = 5.73
l = 0.5

[resistor.rtr]
kind = "high_po"
w = 0.69
l = 1.05

[resistor.rbias]
kind = "high_po"
w = 0.69
l = 32

[resistor.rvb]
kind = "high_po"
w = 0.35
l = 105.0

[capacitor.cc]
w = 40.0
l = 40.0

[capacitor.cdec]
w = 20.0
l = 20.0
