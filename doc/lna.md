## Input-device choice

The LNA is a capacitor cross-coupled common-gate stage, and its input pair can be built from
nfet_01v8_lvt or from pfet_01v8_lvt. We chose the type before layout from worked ngspice points at
tt, ss_hot and ff_hot, with real devices, res_high_po for every resistor, the tails in saturation and
every core device held at least 50 mV above its Vdsat. The binding rows at ss_hot decide, NF first.
We chose the nfet pair. At ss_hot it meets all five binding rows (NF, S11, gain, Idd, ton). The best
pfet point that holds its saturation margins at every corner meets two of them and misses NF by
0.06 dB. Every simulated figure in this section comes from
`python3 tests/cases/lna/study/run_study.py`, which writes tests/cases/lna/study/results.txt and
takes about a minute on one core.

### The two versions

In the nfet version the cascode gates sit on the core rail and the loads hang from it. In the pfet
version the cascode gates sit on ground and the loads go to ground. The nfet point is the project's
sizing, design/lna/sizing.toml. We sized the pfet point for the same supply-current row and kept it
in tests/cases/lna/study/pfet.toml, in the same format. Its shape came from the runner's seeded
search (`python3 tests/cases/lna/study/run_study.py search pfet 300`), and the gate-bias resistor and
the loads were then set with the runner's `point` runs.

| role | nfet point | pfet point |
|---|---|---|
| input pair, per side | 4 x (2 x 5 um), L 0.35 um | 14 x (2 x 5 um), L 0.35 um |
| cascode, per side | 2 x (2 x 4.5 um), L 0.35 um | 8 x (2 x 5 um), L 0.5 um |
| tail, per side | 4 x (2 x 4 um), L 1 um, 1.41 x 3.06 um degeneration | 5 x (2 x 5 um), L 1 um, 5.73 x 0.5 um degeneration |
| load | 0.69 x 12.5 um, 6.4 kohm nominal | 0.69 x 5.3 um, 3.0 kohm nominal |
| cross-coupling capacitor | 32 x 32 um | 40 x 40 um |
| tail current per side at tt | 56.5 uA | 65.1 uA |

The constant-gm generator is replaced by ideal reference currents in both versions. At each corner
a reference current is the mirror count times the current of one mirror instance in
netlist/lna.spice at that corner. Both types therefore follow the block's own bias over the corners
(1.44 times the tt current at ff_hot). Idd adds the generator, start-up and OTA-sink current of that
netlist, 9.6 to 14.7 uA.

Each study deck is tests/cases/lna/rf.sp with the study block in place of the netlist, so S11, gain,
Re(Zin) and NF are measured exactly as in sign-off. The 500 ohm sources are noiseless, and
NF = 1 + S_out / (4 k 290 K (1000 ohm) |H|^2), worst of 433.05, 433.92 and 434.79 MHz. ngspice runs
with the start-up lines that signoff writes and the corner libraries in
tests/cases/lna/study/corners/, which are the sections that signoff loads. Note that these include
`set ngbehavior=hsa`, the kit's own setting. Without it, ngspice bins a multi-finger device on its
total width rather than its finger width, and its figures no longer match sign-off.

### Worked points

Re(Zin) is the band point farthest from 1000 ohm, and the margin is the least |Vds| - |Vdsat| of the
input devices, cascodes and tails of both halves.

| type | corner | NF (dB) | S11 (dB) | gain (dB) | Re(Zin) (ohm) | Idd (uA) | least margin (mV) | binding device |
|---|---|---|---|---|---|---|---|---|
| nfet | tt | 3.97 | -13.99 | 16.77 | 758 | 137.0 | 94.1 | tail MTP |
| nfet | ss_hot | 4.80 | -13.75 | 15.31 | 857 | 129.0 | 76.2 | tail MTP |
| nfet | ff_hot | 4.35 | -12.18 | 17.89 | 639 | 201.8 | 54.5 | cascode M2P |
| pfet | tt | 4.20 | -12.82 | 11.83 | 843 | 150.8 | 95.9 | tail MTP |
| pfet | ss_hot | 5.06 | -10.99 | 11.05 | 855 | 143.3 | 84.0 | tail MTP |
| pfet | ff_hot | 4.75 | -11.27 | 12.54 | 680 | 226.6 | 51.3 | cascode M2P |

We also ran netlist/lna.spice with its own generator in the same bench. It agrees with the nfet rows
within 0.01 dB and 0.2 mV of margin, and the ideal references do not flatter the nfet point.

The pfet point is limited by its cascode at ff_hot. With the gate on ground, the cascode source sits
at |Vgs| of a pfet_01v8_lvt, which is only 0.505 V at ff_hot, and the load may drop little more
than 0.25 V there. With a 0.35 um cascode (4 x (2 x 5 um)) and a 0.69 x 9 um load, the pfet meets
every rf row at ss_hot (NF 4.10 dB, S11 -10.90 dB, gain 12.58 dB, margin 56.4 mV). At ff_hot that
cascode is then 184 mV short of saturation, and it is still 80 mV short with the tail current held
near its tt value (72.6 uA). A longer cascode and a shorter load restore the margin, but they cost
the NF and gain of the pfet point in the table.

Junction areas make both types worse, the pfet more. With the diffusion areas of Magic's
generator (nf + 1 strips of 0.29 um), the ss_hot figures become NF 4.91 dB, S11 -13.18 dB and gain
14.85 dB for the nfet, and NF 5.35 dB, S11 -10.08 dB and gain 10.00 dB for the pfet.

### Turn-on at ss_hot

After a long power-down the input nodes sit near 0 V, and each 100 pF coupling capacitor must be
charged to the enabled input voltage by the tail or input-device current alone. The nfet input
nodes rise by 0.270 V (the tail's Vds plus its degeneration drop). At 53.3 uA per side the hand
figure C V / I is 0.51 us. The pfet input nodes must rise by 0.795 V to sit near the core rail, and
at 62.0 uA per side that takes 1.28 us. In the transient run, en steps from 0 at t = 0 with a 1 mV
tone on each side. ton is the last time that the envelope at 433.92 MHz lies more than 1 dB from
the ac gain, and the run's end must lie within 0.2 dB of it.

| case | bias | ton (us) | hand figure (us) |
|---|---|---|---|
| nfet | tail gate and gate bias from voltage sources, stepped with en | 0.475 | 0.51 |
| pfet | tail gate and gate bias from voltage sources, stepped with en | 1.323 | 1.28 |
| nfet | study block's reference currents and replicas, stepped with en | 1.028 | |
| pfet | study block's reference currents and replicas, stepped with en | 2.291, not settled | |
| project | netlist/lna.spice, own generator | 1.002 | |

With bias from sources the nfet settles well inside the 1 us limit. The pfet cannot meet it,
because its input swing is about three times larger. The block's own bias brings the nfet to the
limit. Its gate-bias replica feeds 6.0 uA through Rb into the two cross-coupling capacitors (about
2 pF each), and by hand the gates take 2 x 2 pF x 0.87 V / 6.0 uA = 0.58 us to reach their bias
before the input nodes start to charge. To hold the ton row with margin, the gate bias needs a
stiffer drive at start-up. The pfet replica can sink only its 3.0 uA. The rising inputs then drag
the gate bias up through the coupling capacitors, and the input nodes overshoot to 1.05 V before
they settle.

### Choice

| binding row at ss_hot | limit | nfet | pfet |
|---|---|---|---|
| NF | at most 5 dB | 4.80 dB, met | 5.06 dB, missed |
| S11 | at most -10 dB | -13.75 dB, met | -10.99 dB, met |
| gain | at least 12 dB | 15.31 dB, met | 11.05 dB, missed |
| Idd | at most 250 uA | 129.0 uA, met | 143.3 uA, met |
| ton, bias from sources | at most 1 us | 0.475 us, met | 1.323 us, missed |

The input pair is nfet_01v8_lvt. It meets NF with 0.2 dB to spare and every other binding row at
ss_hot, with at least 54.5 mV of margin on every core device at all three corners. The pfet pair can
reach a lower NF at ss_hot (4.10 dB with the short cascode), but with its cascode gates on ground it
has no room for a load large enough for NF and gain once ff_hot is held. Its input nodes also swing
too far to charge through 100 pF within 1 us.
