# Held-out second sizing for the layout estimate, drawn with 12 slices a side and the tails scaled to match.
# Each device role gives the finger width w and length l in um, the finger count nf of one
# instance and how many equal instances stand in parallel (per side for the core devices).
# The input devices m1 and the cascodes m2 are stacked slices of one finger each: every input
# finger has its own cascode finger of the same width in one diffusion.
# Resistors are res_high_po or res_xhigh_po (kind) of one of the five drawn widths; capacitors are
# cap_mim_m3_1.

[lna]
input = "nfet"

[device.m1]
model = "nfet_01v8_lvt"
w = 4.0
l = 0.35
nf = 1
count = 12

[device.m2]
model = "nfet_01v8_lvt"
w = 4.0
l = 0.35
nf = 1
count = 12

[device.mt]
model = "nfet_01v8_lvt"
w = 3.0
l = 0.35
nf = 2
count = 6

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
l = 11.6

[resistor.rb]
kind = "high_po"
w = 0.35
l = 24.73

[resistor.rd]
kind = "high_po"
w = 1.41
l = 4.59

[resistor.rtr]
kind = "high_po"
w = 0.35
l = 11.4

[resistor.rbias]
kind = "high_po"
w = 0.69
l = 32

[resistor.rvb]
kind = "high_po"
w = 0.35
l = 41

[capacitor.cc]
w = 32.0
l = 32.0

[capacitor.cdec]
w = 20.0
l = 20.0
