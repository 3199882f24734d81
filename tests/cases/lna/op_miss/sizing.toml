# A sizing on which the model finds no operating point at ss_hot while ngspice does: trial 26 of
# the res_high_po search of bench/resistor_choice.py (seed 433), with 7 tails, RL 20.95 um, Rb 27.56 um,
# Rd 2.64 um, RBIAS 33.47 um and Cc 18 um. Its rows fail; only the operating point matters here.

[lna]
input = "nfet"

[device.m1]
model = "nfet_01v8_lvt"
w = 4.0
l = 0.35
nf = 1
count = 8

[device.m2]
model = "nfet_01v8_lvt"
w = 4.0
l = 0.35
nf = 1
count = 8

[device.mt]
model = "nfet_01v8_lvt"
w = 3.0
l = 0.35
nf = 2
count = 7

[device.mtr]
model = "nfet_01v8_lvt"
w = 3.0
l = 0.35
nf = 1
count = 1

[device.mvb]
model = "nfet_01v8_lvt"
w = 2.4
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
model = "pfet_01v8_lvt"
w = 2.0
l = 1.0
nf = 2
count = 2

[device.mpv]
model = "pfet_01v8_lvt"
w = 2.0
l = 1.0
nf = 2
count = 2

# 3 um rather than the drawn LNA's former 2.88 um, a finger width that the tables still measure
[device.mota]
model = "nfet_01v8_lvt"
w = 3.0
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
nf = 32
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
l = 20.95

[resistor.rb]
kind = "high_po"
w = 0.35
l = 27.56

[resistor.rd]
kind = "high_po"
w = 1.41
l = 2.64

[resistor.rtr]
kind = "high_po"
w = 0.35
l = 11.4

[resistor.rbias]
kind = "high_po"
w = 0.69
l = 33.47

[resistor.rvb]
kind = "high_po"
w = 0.35
l = 41

[capacitor.cc]
w = 18
l = 18

[capacitor.cdec]
w = 20.0
l = 20.0
