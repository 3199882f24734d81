# Lookup tables

The lookup tables hold the small-signal and noise parameters of the kit's transistors on a fixed
bias grid, so that gamma and alpha come from the kit's own models rather than from a textbook.
`make tables` runs `python -m clenza tables`, which starts one ngspice process for each device,
corner and length, two at a time, with the kit's combined library and the compatibility mode hsa.
It writes build/tables/CORNER/DEVICE.npz for the four corners of the locked corner file (tt,
ss_hot, ff_cold and ff_hot).

Each table is a unit of two fingers. The finger width is the one the netlist writes for the
device's widest role, and it is recorded in the table's metadata.

| device | lengths (um) | finger width (um) | unit width (um) |
|---|---|---|---|
| nfet_01v8_lvt | 0.35, 0.5, 1, 2 | 4 | 8 |
| pfet_01v8_lvt | 0.35, 0.5, 1, 2 | 2 | 4 |
| pfet_01v8 | 0.25, 0.5 | 5 | 10 |

| axis | values |
|---|---|
| Vgs | 0 to 1.26 V in 30 mV steps (43 points) |
| Vds | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.26 V |
| Vsb | 0, 0.25, 0.5, 0.75 V |

The pfet tables use the same magnitudes. At every point the table stores id, gm, gmb, gds, vth,
vdsat, the capacitances, the channel noise S_id (the `.id` component of the device's noise at
433.92 MHz) and its flicker part sflicker. gd0 is gds at Vds = 0 with the same Vgs and Vsb. The
derived quantities follow as

- gamma = S_id / (4 k T gd0), with T the corner's temperature,
- alpha = gm / gd0,
- fT = gm / (2 pi cgg).

id, gm, gmb, gds, vth, vdsat and the noise are the BSIM4 instance's own values. The capacitances
are not: the instance's cgs, cgd and cgg leave out the overlap, which is most of Cgd (0.17 fF of
2.17 fF for nfet_01v8_lvt at ss_hot, L 0.35 um, Vgs 0.6 V, Vds 0.3 V). The deck therefore drives
the gate, the source, the drain and the body in turn in an ac run at 433.92 MHz and takes each
C_xy = -dQx/dVy from the terminal currents: cgs, cgd and cgb at the gate, csb and cdb with the
body driven, and the transcapacitances cdg, csg, cds and csd. cgg is the sum of the gate's three.
The charge matrix is not symmetric. In saturation the drain takes far more charge from the gate
than the gate from the drain (cdg of the input pair at ss_hot is 25 fF against cgd's 10 fF), and
a model that used cgs and cgd both ways put about 34 fF too much on the LNA's input node. With
charge conservation the nine values give the whole 4 x 4 matrix, which is what the LNA model
uses. tests/test_tables_charge.py holds each stored capacitance against a second simulation,
a 10 mV ramp in a transient.

Each table's unit is two fingers of one finger width. DEVICE.npz has the widest role's finger,
and the sizing's other finger widths have tables of their own (DEVICE_fW.npz), since the current
per um changes with the finger width.

Quantities that scale with width are given per um. A lookup interpolates linearly and refuses a
point outside the grid. The LNA model has a lookup of its own, which interpolates the current,
the conductances and the noise as logarithms.

```python
from clenza import tables

t = tables.load("nfet_01v8_lvt", "tt")
ratio = t.values("gamma_alpha")            # shaped (length, vgs, vds, vsb)
t.lookup("gamma_alpha", 0.35, 0.6, 0.45)   # L, Vgs, Vds, Vsb = 0
```

## Second measurements

The tests hold the tables to a second simulation at one saturated grid point per device at
ss_hot. tests/test_tables_second.py feeds the drain through a noiseless 2 kohm resistor and reads
only the total noise voltage at the drain, and takes gm and gd0 from finite differences of the
drain current. tests/test_tables_charge.py ramps the source, the drain and the gate by 10 mV in a
transient run and reads the gate current. Every comparison is held to 2 %. A table built at 27 C
instead of 85 C would be 24 % to 83 % off in S_id, and a factor of 2 anywhere fails.

| device, point (L, Vgs, Vds) | S_id | gm | gd0 | gamma |
|---|---|---|---|---|
| nfet_01v8_lvt, 0.35 um, 0.6 V, 0.3 V | 0.9996 | 0.9969 | 1.0029 | 0.9968 |
| pfet_01v8_lvt, 0.35 um, 0.75 V, 0.45 V | 1.0101 | 0.9843 | 0.9805 | 1.0301 |
| pfet_01v8, 0.25 um, 0.9 V, 0.45 V | 1.0010 | 0.9946 | 0.9971 | 1.0038 |

Each figure is the second measurement over the table's value, from one run of
tests/test_tables_second.py against the tables of commit 72cbfeb. pfet_01v8_lvt
misses by 3.0 % on gamma. The kit gives each device a source and a drain resistance of
0.14 / W squares (nrs and nrd), and the pfets' sheet value makes that about 58 ohm on each side of
the pfet_01v8_lvt unit against about 8 ohm for the nfet_01v8_lvt unit. The instance's gm, gds and
noise, which the table stores, leave those resistors out, so at the terminals gm and gd0 are 1.6 %
and 1.9 % lower and the total noise 1 % higher. Its cdb from the terminal currents is also 2.3 %
above the instance's junction and intrinsic figure. Both cases stay in the tests as listed misses
(clenza:misses:pfet_lvt_series_resistance).

## gamma/alpha against gm/ID

The lecture notes (Low-noise amplifiers, input matching, common-gate stage) take gamma/alpha as
about 1/1.8, or 0.56, and gm/ID flows usually assume 2/3. The kit's nfet_01v8_lvt gives about
three times the notes' value and 2.6 times the 2/3. Every figure in this document comes from
`make tables` at commit 72cbfeb, plotted by doc/tables/plot_tables.py. The generator also writes doc/tables/summary.txt,
which holds the figures of the tables below. The few single grid points quoted besides were read
from the same tables with `tables.load`.

We read saturated points only. The curves are taken at Vds = 0.45 V and keep a point only when
Vds is at least Vdsat + 50 mV. Vsb is 0, and one extra curve at Vsb = 0.5 V stands for a
cascode-like device. We also leave out points more than 100 mV below the model's Vth. In weak
inversion the model's channel noise turns into shot noise of the drain current, so gamma/alpha
there measures something else than the channel-noise factor of the notes. Values are
interpolated in gm/ID between neighbouring Vgs points. A dash means that the kept points do not
reach that gm/ID.

| device | L (um) | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.35 | 1.73 / 1.73 / 1.51 | 1.86 / 1.77 / 1.30 | 1.59 / 1.61 / 1.50 | 1.85 / 1.77 / 1.30 |
| nfet_01v8_lvt | 0.5 | 1.77 / 1.75 / 1.52 | 1.88 / 1.78 / 1.30 | 1.65 / 1.65 / 1.53 | 1.89 / 1.79 / 1.30 |
| nfet_01v8_lvt | 1 | 1.87 / 1.74 / 1.50 | 1.95 / 1.78 / 1.38 | 1.82 / 1.69 / 1.51 | 1.95 / 1.78 / 1.38 |
| nfet_01v8_lvt | 2 | 1.93 / 1.74 / 1.50 | 1.99 / 1.77 / 1.42 | 1.97 / 1.72 / 1.52 | 2.01 / 1.77 / 1.41 |
| nfet_01v8_lvt, Vsb 0.5 V | 0.35 | 1.67 / 1.68 / 1.50 | 1.80 / 1.75 / 1.39 | 1.52 / 1.54 / 1.46 | 1.79 / 1.75 / 1.39 |
| pfet_01v8_lvt | 0.35 | 0.73 / 0.54 / - | 0.76 / 0.54 / - | 0.71 / 0.53 / - | 0.74 / - / - |
| pfet_01v8_lvt | 0.5 | 0.85 / 0.66 / - | 0.87 / 0.63 / - | 0.84 / 0.70 / - | 0.87 / 0.63 / - |
| pfet_01v8_lvt | 1 | 0.82 / 0.68 / - | 0.84 / 0.65 / - | 0.82 / 0.73 / 0.46 | 0.84 / 0.64 / - |
| pfet_01v8_lvt | 2 | 0.82 / 0.70 / - | 0.83 / 0.68 / - | 0.82 / 0.76 / 0.56 | 0.84 / 0.68 / - |
| pfet_01v8_lvt, Vsb 0.5 V | 0.35 | 0.73 / 0.54 / - | 0.76 / 0.57 / - | 0.71 / 0.56 / - | 0.75 / 0.55 / - |
| pfet_01v8 | 0.25 | 1.04 / 0.83 / - | 1.03 / - / - | 1.01 / 0.95 / 0.68 | 1.03 / - / - |
| pfet_01v8 | 0.5 | 0.99 / 0.85 / - | 0.98 / 0.67 / - | 0.99 / 0.95 / 0.78 | 0.98 / 0.67 / - |

Each cell gives gamma/alpha at gm/ID = 10, 15 and 20, at Vds = 0.45 V and Vsb = 0 unless the row
says otherwise.

For nfet_01v8_lvt, gamma/alpha is 1.6 to 2.0 at gm/ID = 10 and 1.6 to 1.8 at gm/ID = 15 for
every length and corner, mostly near 1.75. It falls to 1.3 to 1.5 at gm/ID = 20 and to 1.2 to 1.4
at the edge of weak inversion. Long devices in strong inversion are the worst, with 2.9 at
L = 2 um, ff_cold and gm/ID = 5.4. A source 0.5 V above the body changes it by less than 0.1.

pfet_01v8_lvt sits near the assumed values, 0.71 to 0.87 at gm/ID = 10 and 0.53 to 0.76 at
gm/ID = 15. It drops below 2/3 from gm/ID of about 12.5 at L = 0.35 um and 15 to 19 at the longer
lengths, and below 1/1.8 only near the top of each curve. Its kept points end at gm/ID 15 to 22,
so most corners give no value at gm/ID = 20. At ff_hot the L = 0.35 um unit already conducts at
Vgs = 0, at gm/ID = 14.7. pfet_01v8 (the header switch) gives about 1.0 at gm/ID = 10.

![gamma/alpha at tt and ss_hot](tables/gamma_alpha_tt_ss.png)

![gamma/alpha at ff_cold and ff_hot](tables/gamma_alpha_ff.png)

### The first look, checked

The plan's first look used W = 5 um at 27 C, and the nfet at Vds = 0.3 V. The tables use two
4 um fingers and the kit's hsa binning, and summary.txt repeats the first look's bias for
comparison.

| case | first look | tables |
|---|---|---|
| nfet_01v8_lvt, L 0.35 um, tt, Vds 0.3 V | 1.22 at gm/ID 24, 1.74 at gm/ID 10 | 1.20 at gm/ID 24.2, 1.73 at gm/ID 10 |
| nfet_01v8_lvt, L 1 um, ss_hot | up to 2.2 | up to 2.13 (gm/ID 5.2, Vds 0.45 V), 1.95 at gm/ID 10 |
| pfet_01v8_lvt, L 0.35 um, tt | 0.58 at gm/ID 16 to 0.94 at gm/ID 5 | 0.48 at gm/ID 16.8, 0.54 at gm/ID 15, 0.80 at gm/ID 5.1 |

The nfet figures are confirmed. The 2.2 at ss_hot came from gm/ID = 5.0 at Vds = 0.3 V and
Vgs = 0.8 V, where the tables give Vdsat = 0.29 V, so that point is not saturated. Saturated, the largest value at L = 1 um and
ss_hot is 2.13. The pfet figures are corrected downwards. The tables give 0.94 only at gm/ID = 4.2
and Vds = 0.3 V, where |Vdsat| is 0.36 V and the device is out of saturation.

## What this means for the LNA's noise figure

For the notes' matched common gate, F = 1 + gamma/alpha. With the notes' 1/1.8 that is 1.9 dB,
and with 2/3 it is the notes' 2.2 dB bound. With gamma/alpha = 1.3 it is already 3.6 dB before
any other noise. The LNA model (Clenza architecture, LNA model) scales the pair's term by T / T0
and by gm / (gm + gmb), which is 0.85 for nfet_01v8_lvt at L = 0.35 um and gm/ID = 15 in these
tables. At ss_hot, T / T0 = 358.15 / 290 = 1.235, so the pair at gm/ID = 15 (gamma/alpha 1.77)
contributes F - 1 = 1.235 x 1.77 x 0.85 = 1.86, or 4.6 dB on its own.

The 5 dB limit allows F - 1 = 2.16, which leaves only 0.30 for the loads, cascodes, tails, bias
and layout. On the first layout's extraction these added about 1.1 at ss_hot, and the input pair
1.32 (LNA, Noise figure at ss_hot). The capacitive cross-coupling lowers the pair's term from the
plain common gate's 1.86, but not by enough, so the LNA misses 5 dB at ss_hot. With the notes'
1/1.8 the plain common gate's term would be 0.58 (2.0 dB on its own), and with the other 1.1 the
block would land near 4.3 dB.

## fT

![fT at tt and ss_hot](tables/ft.png)

At gm/ID = 15, nfet_01v8_lvt at L = 0.35 um reaches 5.15 GHz at tt and 3.46 GHz at ss_hot, about
eight to twelve times the 433.92 MHz carrier. pfet_01v8_lvt at the same length reaches only
0.56 GHz at tt and 0.31 GHz at ss_hot, close to the carrier, so its gate capacitance weighs far
more at the input node for the same gm.

## Flicker noise at 433.92 MHz

The flicker part is stored apart from S_id, so it does not enter gamma. Over the kept points at
Vds = 0.45 V (Vsb 0 and 0.5 V, every length and corner) its largest share sflicker/sid is 0.25 % for nfet_01v8_lvt and 0.33 % for pfet_01v8. For
pfet_01v8_lvt it reaches 1.23 % (ff_cold, L = 0.35 um, Vsb = 0.5 V, gm/ID = 5.1), so the plan's
"below 1 %" holds for the nfet but not for the lvt pfet in strong inversion at the cold corner.
Even there it adds only 0.05 dB to the device's noise.

## The diffusion resistor

The constant-gm loop makes gm follow its bias resistor, so the resistor's corner spread sets how
far the block's current moves. The passives deck measures the kit's n+ diffusion resistor,
res_generic_nd, beside the poly resistors, at widths of 0.5, 1 and 2 um and lengths of 5, 50 and
200 um: its resistance at zero bias as a + b l + c/l, and its capacitance to the body, which is a
junction, at each reverse voltage of the junctions' grid. The reader refuses a length outside
the measured 5 to 200 um. At l = 132.2 um, the length that matches RBIAS at tt at 1 um:

| corner | w 0.5 um | w 1 um | w 2 um | RBIAS today, res_high_po 0.69 x 32 um |
|---|---|---|---|---|
| tt | 30685 ohm | 15599 ohm | 7865 ohm | 15597 ohm |
| ss_hot | 1.098 of tt | 1.143 | 1.167 | 1.157 |
| ff_cold | 0.895 | 0.855 | 0.836 | 0.843 |
| ff_hot | 1.069 | 1.021 | 0.998 | 0.895 |

The kit widens res_generic_nd by twice sw_activecd plus nfom_dw, so the slow corner, where the
same parameter narrows the FET channels, widens the resistor by 62 nm and the fast one narrows it
by 28 nm. That is why its spread depends on its width. ngspice applies its temperature
coefficients from its own nominal 27 C, because the resistor model does not take the kit's tref
of 30 C. tests/test_passives.py holds the resistance at tt, ss_hot and ff_hot to the kit's
formula worked by hand, and the capacitance to a direct ngspice run of one resistor at 0.6 V
reverse. The capacitance per um of length at 1 um width falls from 1.42 fF at 0 V to 1.11 fF at
0.6 V reverse at tt. tests/cases/models/res_generic_nd_noise.sp shows that ngspice gives the whole
resistor the thermal noise 4kT/R, at zero bias and at 1 V reverse, and that its junctions add
none that shows at 1 MHz (tests/test_models.py). The figures come from `python -m clenza.passives`
on the tables of commit c18e20b.

## Build time

bench/time_tables.sh builds the whole set (3 devices, 4 corners, 40 ngspice processes) into
build/bench/tables with two jobs pinned to cores 0 and 1, and prints the wall time. With the
table code of commit 72cbfeb it took 140.3 s on those two cores, on a machine where nproc gives 8. The
one-minute load was 0.20 before the run and 1.89 at its end (the build itself runs two ngspice
processes). The target is 5 minutes on two cores. The tables it built were identical to those in
build/tables.
