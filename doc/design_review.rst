Design review findings
======================

This table keeps every finding against the plan with the case that shows it, how serious it is,
what we did about it and the test or run that covers it. Findings 1 to 9 are the plan's own
review (Design review of the plan, sections 1 to 9). Finding 10 came up while the first cut was
tuned and finding 11 while the tables were built. Findings R1 onward are from the design review
of the change that finding 10 caused.
Findings L1 onward are from the design review of the tails at L 0.35 um.
S1 to S4 are the cases of the plan's second review. Findings I1 onward are from the design review
of the iip3 bench's change of tones and window. T1 to T5 are the findings of the plan's third
review, and C1 onward those of the design review of the stacked cascode. B1 to B3 are the plan's
review of the bias resistor change, and N1 onward the design review of the n+ diffusion bias
resistor. W1 to W3 are the plan's review of the mismatch and start-up changes, and D1 onward the
design review of the loop sized for matching. Where the covering test is not built yet, the
row says so and the item stands in signoff/pending.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - At ss_hot every circuit source is at 358 K, so the plan's F - 1 = 2.0 split (4.77 dB) did
       not close; a re-biased nfet stage gave 5.07 dB.
     - high
     - The input type is chosen from worked ngspice points at tt, ss_hot and ff_hot with real
       devices and saturated tails (LNA, Input-device choice). The NF row still misses at
       ss_hot on the extraction, 5.17 dB, and stays pending with its best figure after 13
       recorded attempts (LNA, Noise figure at ss_hot).
     - The worked points (``python3 tests/cases/lna/study/run_study.py``); the rf bench at ss_hot
       in ``signoff run signoff/lna.toml``. The sizer's printed worst-corner NF is not built yet
       (clenza:sizer).
   * - 2
     - At 1.14 V a 4 um tail at L = 1 um needs 0.35 V at the input node while a bias-generated
       cascode allows at most 0.306 V.
     - high
     - The cascode gates sit on the core rail vcore, the tails are L = 1 um current sources with
       their own finger width, and every core device is held 50 mV above Vdsat at every corner.
     - The dc bench prints sat_margin_mv at every corner in ``signoff run signoff/lna.toml``,
       where the project's own row sat_margin_mv holds it to 50 mV (least 55.0 mV, at
       ff_hot_res_high); ``tests/test_benches.py`` compares the bench's figure with the devices. The sizer's unit test with a case just past 50 mV is
       not built yet (clenza:sizer).
   * - 3
     - The half-width copy of a 36 um design still passed S11 at every corner (worst -10.2 dB)
       and failed only gain.
     - high
     - Two fault entries with the same patch, one on S11 and one on gain, with the copy's
       predicted S11 printed by the sizer.
     - Not built yet: the fault entries come with the sizer (clenza:fault:half_input_width,
       clenza:sizer).
   * - 4
     - With 470 pF or 1 uF coupling the input nodes charge for over 1 us, and a post script
       that takes its final value from the run's end passes a flat, wrong envelope.
     - high
     - Every bench couples each input through exactly 100 pF from 500 ohm (tests/cases/lna/rf.sp
       and dc.sp). The start-up budget gets a charging term, C V / I (case S1).
     - The rf, dc and enable benches in ``signoff run signoff/lna.toml``. The enable bench takes
       its final value from the ac gain and prints no ton when the window's last 128 periods lie
       more than 0.2 dB from it; ``tests/test_enable.py`` runs it on a flat envelope 9.5 dB low and
       on one still drifting with a 3 us time constant, and both print no ton.
   * - 5
     - At ff_hot pfet_01v8_lvt leaks 145 nA per um at L = 0.35 um, so under 1 um of it on the
       ungated rail breaks the 100 nA power-down row.
     - medium
     - Only the header XMH and the inverter's pfet XMIP (pfet_01v8, L = 0.25 um) sit on vdd; the
       bias generator, its start-up and the ibias_ota mirror are behind the header.
     - ``tests/test_netlist.py::test_only_header_and_inverter_on_ungated_rail``; ipd_na of the
       dc bench at ff_hot in ``signoff run signoff/lna.toml``.
   * - 6
     - S11 in dB has lost its phase: 897 - j251 ohm, 752 ohm and 1330 ohm all give -17 dB, so
       the prediction test could not hold Re(Zin).
     - medium
     - The rf bench prints rezin_ohm, rezin_p_ohm and rezin_n_ohm, each the band point farthest
       from 1000 or 500 ohm.
     - The rf bench in ``signoff run signoff/lna.toml``, and ``tests/test_predict.py``, which
       holds the model's rezin_ohm, rezin_p_ohm and rezin_n_ohm within 10 % of the bench on the
       schematic at the four locked corners. ``make confirm`` comes with the sizer.
   * - 7
     - ngspice refuses some (W, nf) at L = 1 um and the per-um current depends on the finger
       count. We found that both hang on the compatibility mode: without ngbehavior=hsa,
       ngspice bins a multi-finger device on its total width, refuses nfet_01v8_lvt with 2 um
       fingers at L = 1 um and nf = 2 (Pclm negative), and gives w = 10, nf = 2 7 % more current
       than two w = 5, nf = 1 devices. The kit's spinit and signoff set hsa, where those sizes
       are accepted.
     - medium
     - Every deck of the project runs with hsa, as sign-off does, the tables and probes through
       spicelib with its compatibility mode set to hsa. The table unit is two fingers of the
       finger width that the netlist writes for the device's widest role. ``clenza probe`` runs
       one operating point of an exact instance at every corner and reports ngspice's refusal.
       The plan's example, L = 1 um with W = 4 and nf = 4, is accepted at every corner in hsa;
       quarter-micron fingers (W = 1, nf = 4) are refused for want of a model bin.
     - ``tests/test_models.py::test_every_transistor_size_has_a_model`` (every size of the
       netlist at every corner, with and without hsa) and ``test_refused_size_is_reported``
       (refused without hsa, accepted with it); ``tests/test_probe.py`` (W = 5, nf = 1 and
       W = 4, nf = 4 accepted, W = 1, nf = 4 refused with ngspice's message, and stand-in runs
       for a parameter-check refusal at one corner). The sizer that must avoid a refused
       instance is not built yet (clenza:sizer).
   * - 8
     - The table grid stopped at Vsb 0.4 V and 1.25 V, short of the cascode source and the fast
       corners' 1.26 V.
     - medium
     - The grid of the plan (Vsb to 0.75 V, 1.26 V on both axes, a pfet_01v8 table), with an
       error for any off-grid lookup that names the device, the corner and the axis.
     - ``tests/test_tables.py``: a lookup just past each edge of every axis raises, one on each
       edge answers, and every table of every corner is built by ``make tables``.
   * - 9
     - With gmb and the corner temperature in the model, the matched pair term is 0.86 gamma/alpha
       at tt and 23.5 % higher at 85 C, so a 1 % hand check against 1 + gamma/alpha fails.
     - medium
     - Two hand checks, one on the reduced circuit at T0 with gmb = 0, one with gmb and T.
     - The equations are in clenza.noise with T0 = 290 K named and the (T / T0) factor as a
       function of its own (``tests/test_noise.py``). The model's two hand checks are
       ``tests/test_lna_model.py::test_plain_common_gate_gives_one_plus_gamma_over_alpha`` and
       ``test_body_effect_and_temperature_scale_the_pair_term``, at tt and ss_hot.

Findings of this project
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 10
     - In ngspice the kit's res_xhigh_po has a noiseless body: a 7.25 kohm res_xhigh_po_0p69 gives
       0.025 of 4kTR at 433.92 MHz, a res_high_po of equal value 0.9999. With xhigh_po loads and
       gate-bias resistors the rf bench read NF about 0.7 dB low. Its voltage factor also turns
       negative (30 V across 2.7 um of it drives -12.8 mA), and the operating point found such
       roots at the fast corners (the trim resistor at 25.8 kohm at ff_cold, vcore at 6.3 V at
       ff_hot).
     - high
     - Every resistor of the LNA is res_high_po (325 ohm/sq), whose noise ngspice models. This
       departs from the plan, which draws the gate bias, loads and bias resistors as
       res_xhigh_po; the change had its own design review (R1 onward).
     - ``tests/test_models.py::test_res_xhigh_po_body_is_noiseless_and_turns_negative``;
       ``tests/test_netlist.py`` refuses a resistor kind the kit lacks.
   * - 11
     - The BSIM4 instance's own cgs, cgd and cgg leave out the overlap capacitance. For
       nfet_01v8_lvt at ss_hot (L 0.35 um, two 4 um fingers, Vgs 0.6 V, Vds 0.3 V) it reports
       Cgd 0.17 fF where the terminal currents give 2.17 fF, and Cgg 13.1 fF against 17.0 fF.
       Tables built on those parameters would put the Miller capacitance and fT off by that much.
     - medium
     - The table deck measures cgs, cgd, cgb, csb and cdb from the terminal currents of an ac run
       at 433.92 MHz with one terminal driven, and cgg is their sum at the gate.
     - ``tests/test_tables_charge.py``: cgs, cgd and cgg of both lvt devices at ss_hot against
       the gate current of a 10 mV ramp in a transient run, and csb and cdb against the
       instance's junction and intrinsic body capacitances, each within 2 %.

Design review of the change to res_high_po
------------------------------------------

One reviewer with only the plan, the locked limits and the change worked cases through a
stand-in common-gate stage of its own (about 100 uA, RL 8 kohm, Rb 20 kohm, 2 pF Cc), not through
our sizing, so its absolute figures are not the design's. It confirmed finding 10 (0.0256 of 4kTR
for res_xhigh_po_0p69, 0.99996 for res_high_po_0p69) and found that ngspice also drops the body
temperature coefficient of res_xhigh_po (0.850 of nominal at ff_cold and 0.849 at ff_hot). It
recommended the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - In the stand-in at ss_hot, res_xhigh_po reads NF 4.63 dB (a pass) where res_high_po
       reads 5.32 dB (a fail), so figures from decks with xhigh_po loads, such as the plan's
       first-look NF margins, may be 0.7 dB optimistic.
     - high
     - Our benches, study decks and figures use res_high_po only; the plan's first-look tables
       are not ours to rerun, so we rely on our own worked points.
     - ``tests/test_models.py::test_every_resistor_of_the_netlist_is_noisy``; the worked points
       in LNA, Input-device choice.
   * - R2
     - A 3 kohm tail degeneration adds 0.074 to F - 1 at ss_hot and the gate-bias resistor
       0.027, and the plan's budget has no column for either.
     - medium
     - The model gets degeneration and gate-bias terms, each held to ngspice's per-source noise.
     - The model has both terms. ``tests/test_predict.py`` holds each within 10 % of ngspice's
       per-device noise at ss_hot, and NF within 0.5 dB of the bench at the four locked corners.
       At ss_hot the model gives 0.148 for the tail
       degeneration and 0.022 for the gate bias, against ngspice's 0.151 and 0.022 (the LNA
       document, Model).
   * - R3
     - With 100 fF loads and RL near 8 kohm the output pole sits below the band, so gain follows
       gm / (omega C): the stand-in spans 12.77 dB at ss_hot to 15.43 dB at ff_cold, not the
       corner-free RL / Rs of the plan.
     - medium
     - The model carries each resistor at its corner value from the kit, not a sheet value
       with a spread.
     - ``tests/test_predict.py`` holds the model's gain within 1 dB of the bench at tt, ss_hot
       and ff_cold, with every resistor at its corner value from the kit (build/tables/CORNER/
       passives.json). Our design spans 15.3 dB (ss_hot) to 18.1 dB
       (ff_cold) on the schematic, so the gain row holds at every corner.
   * - R4
     - The start-up budget leaves out the gate-bias source charging both Cc and its
       decoupling: with a 4 uA gate-bias branch and 1 pF decoupling the stand-in settles at
       1356 ns at ss_hot, against 572 ns with a stiff gate bias.
     - medium
     - The start-up budget gets a term (2 Cc + decoupling) x Vb / I for the gate-bias source. We
       removed the gate-bias decoupling capacitor from the first cut for this reason.
     - The enable bench measures the whole transient at every corner of ``signoff run
       signoff/lna.toml``; the budget's terms come with the model's turn-on estimate, which is
       not built yet (lna:spec:ton_us).
   * - R5
     - The stand-in draws 143.7 uA at ff_hot against 100.0 uA at ff_cold and 98.6 uA at
       ss_hot, and the plan holds the current budget at ss_hot and ff_cold only.
     - low
     - Already handled: the dc bench runs at every corner and ff_hot is our worst (201.8 uA on
       the schematic).
     - idd_ua of the dc bench in ``signoff run signoff/lna.toml``.
   * - R6
     - Wide bodies cost gain and S11: RL at 1.41 um loses 0.20 dB of gain at ss_hot against
       0.35 um, and Rb at 1.41 um 0.12 dB of S11.
     - low
     - Already handled: RL is drawn 0.69 um wide and Rb 0.35 um.
     - The rf bench on the extraction in ``signoff run signoff/lna.toml``.
   * - R7
     - The FET corner's poly width enters res_high_po: at ss_hot R is 1.135 of nominal at
       0.35 um and 1.166 at 1.41 um, so resistors in a ratio drift apart when drawn at
       different widths.
     - low
     - RL and RBIAS, whose ratio sets the gain, are both 0.69 um. RD (1.41 um) and RTR
       (0.35 um), which set the tail mirror's degeneration, are not yet, and stay open.
     - ``tests/test_netlist.py::test_gain_resistors_share_a_width`` passes;
       ``test_mirror_resistors_share_a_width`` fails and is listed
       (clenza:misses:tail_resistor_widths).
   * - R8
     - Through the kit's libs.tech/ngspice library res_high_po reads 0.000 of 4kTR too.
     - low
     - Every deck loads libs.tech/combined, as signoff does.
     - ``tests/test_models.py::test_every_resistor_of_the_netlist_is_noisy`` (combined, at
       least 0.98) and ``test_ngspice_library_has_noiseless_resistors`` (libs.tech/ngspice,
       which must read low).

Design review of the tails at L 0.35 um
---------------------------------------

The noise-figure attempts moved the tails from the plan's L 1 um to L 0.35 um (four instances of
2 x 3 um a side, mirror reference one 3 um finger, both degenerated by res_high_po). One
reviewer with only the plan, the locked limits and this change worked a stand-in mirror with an
ideal reference current and a fixed drain voltage, against an L 1 um tail of 72 um. Its tail
drain capacitance was about 31 fF at L 0.35 um against 147 fF at L 1 um (ss_hot), which agrees
with the gain in NF.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - At ff_hot with res low and 83 uA, the stand-in tail has Vdsat 122 mV and a 102 mV
       degeneration drop, so an input node at 0.25 V leaves 26 mV of margin; the drain needs at
       least 0.274 V. L 1 um is no better (Vdsat 3 to 6 mV lower).
     - high if the input node sits below 0.28 V
     - Already handled: the dc bench holds every core device, the tails among them, 50 mV
       above Vdsat at all nine corners; the least margin is 55.0 mV (ff_hot_res_high, the
       cascode) and the tails' least is 56.4 mV (ss_hot_res_low).
     - The sat_margin_mv row at nine corners in ``signoff run signoff/lna.toml``.
   * - L2
     - The tail current rises by 9 % (tt) to 21 % (ff_hot, res low) as Vds goes from 0.15 to
       0.3 V, nearly as much as at L 1 um (4 to 20 %), so Idd and Rin follow the input-node
       voltage rather than the mirror ratio.
     - medium
     - The model must take the tail current from the tables at the real Vds.
     - idd_ua and rezin figures at nine corners in sign-off. The model takes each tail's current
       from the tables at its own Vds, and ``tests/test_predict.py`` holds its Re(Zin) within
       10 % of the bench and its Idd within 5 % at the four locked corners.
   * - L3
     - The tail's output resistance falls to 21.5 kohm at ff_hot with res low (25.5 kohm at
       L 1 um), which moves Re(Zin) by about 2.3 %.
     - low
     - None needed.
     - rezin_p_ohm and rezin_n_ohm of the rf bench.
   * - L4
     - Over 30 mismatch samples the stand-in tail current varies by 2.8 % per side (1.2 % at
       L 1 um), mostly from the single 3 um reference, which moves Re(Zin) by at most about
       5 %.
     - low
     - None needed now; the reference can be widened to two fingers.
     - The 30-sample rows s11_p_db and s11_n_db (worst -11.98 dB at tt).
   * - L5
     - Without a bypass on the tail gate line, the reference's noise, mirrored 8 times, raises
       the tail share of F - 1 from 0.28 to 0.61 at ss_hot.
     - high without a bypass
     - Already handled: CDT, a 20 x 20 um cap_mim_m3_1, bypasses the gate line ntr to vss, so
       the reference noise is filtered at 433 MHz.
     - The rf bench at ss_hot in sign-off. A planted copy without CDT is not built yet.

Cases of the second review
--------------------------

The plan's second review read the plan and the specification without simulating. Each case is
kept here in our words with what we ran or decided.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - A pfet input pair is off until its input node rises near the core rail, so only its
       tail (about 80 uA) charges each 100 pF coupling capacitor: 100 pF x 0.6 V / 80 uA =
       0.75 us, which with 0.3 us of bias start-up breaks the 1 us turn-on row.
     - high
     - Already handled for the chosen type. The study ran the turn-on at ss_hot for both types
       before layout: with bias from sources the nfet settles at 0.475 us (hand figure C V / I =
       100 pF x 0.270 V / 53.3 uA = 0.51 us), the pfet at 1.323 us (hand 1.28 us), so the pfet
       was not chosen. The block's own bias brings the nfet to 1.002 us in the same run, because
       the gate-bias replica charges both Cc with 6 uA; its start-up drive must be made stiffer,
       and the charging terms go into the start-up budget and the sizer's constraints.
     - The turn-on runs of ``python3 tests/cases/lna/study/run_study.py`` at 30cf5f8 (LNA,
       Turn-on at ss_hot). The enable bench reads the present block at every corner of
       ``signoff run signoff/lna.toml`` (LNA, Turn-on), where it misses the row at five corners
       (lna:spec:ton_us); the sizer's turn-on constraint comes with the sizer (clenza:sizer).
   * - S2
     - The sequencer raises ready with the OTA release at 400 ns, while the LNA gain may settle
       only at 1 us and the OTA common mode is held only 2 us after release, and no row looks
       at ready.
     - high
     - Not built yet. The rule stands in the sequencer's pending row: ready rises after a
       second count that ends at least 2 us after the release and 1 us after the LNA enable,
       and the start-up bench checks the gain and the OTA common mode at ready.
     - Not built yet (clenza:sequencer, lna:spec:release_margin_ns,
       lna:spec:ota_cm_error_mv).
   * - S3
     - A slow die at -40 C and 1.14 V, or slow devices with low resistors, lie inside the
       operating range but outside the four locked corners, and the plan runs only the dc
       bench there, which cannot show a missed RF or turn-on row.
     - medium
     - Five crossings are corners of signoff/lna.toml (ss_cold, ff_hot_low_vdd, ss_hot_res_low,
       ff_cold_res_high, ff_hot_res_high), so every row, the rf and dc benches among them,
       is held to the locked limits there in every sign-off run. The enable bench runs there
       too, and the start-up bench will as soon as it exists.
     - ``signoff run signoff/lna.toml`` (spec at nine corners, the enable bench among them). The
       start-up rows are not built yet (clenza:crossings).
   * - S4
     - The sequencer's clock has no stated range: a count of 4 at an assumed 10 MHz releases
       the OTA at 200 ns with a 20 MHz clock, and a 32 kHz clock gives no CMFB phase change
       within 2 us of release; at 1 MHz the early-release fault passes.
     - high
     - Not built yet. The rule stands in the sequencer's pending row: the datasheet states the
       lowest and highest clock frequency, the count is set for the highest, and the start-up
       bench and the early-release fault run at both ends.
     - Not built yet (clenza:sequencer, clenza:fault:early_release).

Findings of the iip3 bench review
---------------------------------

The plan's iip3 bench drives 433.42 and 434.42 MHz and reads an FFT of a 1 us window. The bench
as built drives 433.6 and 434.0 MHz at -40 dBm each and reads single-bin DFTs over a 2.5 us window
after 1 us of settling (LNA, Linearity). The reviewer had the specification, the plan and
the change, and worked its cases with numpy models and a plain common-gate stage of its own in
ngspice, never on the project's netlist. The bench was later cut for the flow's time budget to
433.5 and 434.0 MHz, 0.5 us of settling and a 2 us window on a 250 ps grid, after its study on the
extraction at ss_hot (LNA, Linearity); the rows below say where that changes a fix or a test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - I1
     - In a 1 us rectangular window the FFT bins fall at whole MHz, so 433.42 and 434.42 MHz
       leak 27 to 37 dB above products 46 dB below the tones, and a true -17 dBm reads about
       -33 dBm at every corner; Hann and Blackman-Harris windows are worse.
     - high
     - Fixed by the change: all four frequencies on a 400 kHz grid, whose 2.5 us window holds
       whole periods of each; after the cut a 500 kHz grid and a 2 us window.
     - ``tests/test_iip3.py``: a cubic stage of known IIP3 reads within 0.25 dB at the bench's
       250 ps steps and within 0.01 dB at 10 ps.
   * - I2
     - linearize returns 25001 points over the 2.5 us window, and a mean over all of them
       raises the floor at the product bins to -89 dBc, which is 0.5 dB of IIP3 at -70 dBc.
     - medium
     - Already handled: the DFT runs over the first 25000 points (8000 after the cut). The deck
       now also prints no figure when the window holds any other count.
     - ``tests/test_iip3.py::test_window_of_the_wrong_length_prints_no_figure`` (windows 0.1 us
       short and long).
   * - I3
     - A design near the -5 dBm stretch limit has products at -70 dBc at -40 dBm per tone,
       where the 100 ps transient's floor (-95 dBc in the reviewer's stage) is worth 0.25 dB,
       so a -4.8 dBm design may read below -5 dBm.
     - low
     - None now: the block reads -15.7 to -21.5 dBm, with its products 49 dB above that floor.
       The cut's 250 ps steps raise the floor: a cubic stage whose products lie 62 dB below its
       tones reads up to 0.18 dB low. A design that reads above -12 dBm must be re-run at
       -30 dBm per tone and with 10 ps steps.
     - The level rows of ``python3 tests/cases/lna/study/iip3_study.py``.
   * - I4
     - A cubic fitted to the stage has no memory, while the two-tone figure at 0.4 MHz has the
       bias network's, so a tight hand check could fail or a loose one prove nothing; and
       ngspice reads ``x^3`` in a B source as abs(x)^3, which makes no third-order product.
     - medium
     - The one-tone fit of the LNA at tt reads -16.52 dBm against the bench's -17.16 dBm on the
       schematic, and the test holds them within 1 dB, which still catches a factor of 2 in
       power (3 dB) or a product read as a tone. The stand-in cubic is written x*x*x, and its
       test fails if the bench sees no product.
     - ``tests/test_iip3.py::test_lna_two_tone_iip3_agrees_with_its_one_tone_fit`` and
       ``test_cubic_block_matches_the_hand_figures``.
   * - I5
     - In a model whose memory makes closer tones worse, a 0.2 MHz spacing (one channel)
       reads 0.5 to 0.8 dB below 0.4 MHz, and would need a 5 us window, about the whole time
       budget of a corner.
     - low
     - Not seen in the block: on the schematic at tt, 0.2 MHz reads -16.97 dBm against
       -17.16 dBm at 0.4 MHz and -17.00 dBm at 1 MHz. On the extraction at ss_hot 1 MHz reads
       1 dB high, so the bench's cut keeps the tones 0.5 MHz apart, which reads within 0.02 dB
       of 0.4 MHz there, and the datasheet states the spacing with the figure.
     - The spacing rows of ``python3 tests/cases/lna/study/iip3_study.py``.

The reviewer found no fault in the settling time (1 us reads within 0.06 dB of steady state for
bias time constants up to 500 ns), in the time budget (about 110 s a corner) or in taking the NF
at the band centre only (it moves by 0.001 dB over the band).

Findings of the plan's third review
-----------------------------------

The plan's third review (Review of the third version) worked the layout noise budget, the stacked
cascode, the extracted-block prediction, the start-up budget, the sequencer's second count and
clock range, and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - With the cascode stacked on the input finger, every slice has its own uncontacted cascode
       node, so a netlist that joins all of them in one node d1p cannot pass LVS; a cascode
       finger narrower than its input finger cannot share one straight strip.
     - high
     - Fixed. The netlist writes every slice as its own series pair with its own node (d1p_0
       to d1p_7), the sizing reader holds the cascode finger to the input finger's width and
       count, and the layout draws the slices as painted units.
     - LVS in ``signoff run signoff/lna.toml`` (the circuits match uniquely, 69 devices);
       ``tests/test_netlist.py`` (every slice has its own cascode node, for 4, 8 and 12 slices)
       and ``tests/test_layout.py`` (bare 0.21 um strips, slices without their own node refused).
   * - T2
     - The start-up terms of the nfet first cut add to 1.26 us before the gate-bias charge, and a
       pfet stand-in settled only at 1.13 us with ideal bias.
     - high
     - Partly built. The budget is the enable transient itself, which the enable bench reads at
       every corner; the sizer will hold a turn-on estimate of each input type to 0.8 us.
     - The enable bench in ``signoff run signoff/lna.toml``; the estimate is not built yet
       (lna:spec:ton_us, clenza:sizer).
   * - T3
     - At 4 MHz one cycle is 250 ns, so a one-cycle early release can land after the 300 ns bias
       settling and the planted fault passes.
     - medium
     - Not built yet. The early-release fault releases on the wake edge; a one-cycle copy runs at
       16 MHz only.
     - Not built yet (clenza:fault:early_release, clenza:sequencer).
   * - T4
     - At 4 MHz the CMFB gets 8 updates in the 2 us window, and a stand-in with an update ratio of
       1/6 kept 46.5 mV of a 200 mV start.
     - medium
     - Not built yet. 4 MHz is the CMFB's design case, and the start-up bench reads the error
       exactly 2 us after release at 4 and 16 MHz.
     - Not built yet (ota:spec:*, lna:spec:ota_cm_error_mv).
   * - T5
     - A point predicted at 4.75 dB on the schematic passes a 0.25 dB guard and misses after the
       layout's 0.3 dB. The first cut was such a point (4.69 dB schematic, 5.17 dB extracted),
       and so is the stacked layout (4.78 dB and 5.12 dB).
     - medium
     - Not built yet. The sizer holds NF on the prediction that includes the per-slice layout
       estimate.
     - Not built yet (clenza:sizer, clenza:predict:nf).

Design review of the stacked cascode
------------------------------------

Before the stacked slices were drawn, one reviewer with only the README, the LNA document, the
locked limits, the netlist and the planned change (eight slices a side of 4 um input and 4 um
cascode fingers, 0.21 um uncontacted cascode nodes, gates contacted at both ends) worked the plan
at ss_hot and the fast corners. It ran schematic variants through ``signoff sim --schematic`` and
one painted unit through Magic, the KLayout deck and netgen, in a clone of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - The 32 um cascode's Vgs falls by 31 mV and its Vdsat by 20 mV, so its saturation margin
       drops to 41.7 mV at ff_hot_res_high and 45.4 mV at ff_hot on the schematic (42.7 mV on the
       first stacked extraction).
     - high
     - Fixed. RL went from 12 to 11.6 um, which lifts the outputs; the least margin is 56.9 mV at
       ff_hot_res_high on the extraction. It costs 0.02 dB of NF at ss_hot and 0.12 dB of gain.
     - The sat_margin_mv row at nine corners in ``signoff run signoff/lna.toml``.
   * - C2
     - The wider cascode adds 11 fF of gate capacitance to each cascode node, so the schematic NF
       at ss_hot rises from 4.69 to 4.76 dB, and the expected 4.91 dB on the extraction is not
       reached (the reviewer's estimate was 5.0 dB).
     - high
     - Still open. The stacked layout reads 5.115 dB at ss_hot; the attempts and what is left are
       in the LNA document (Noise figure at ss_hot).
     - The rf bench at ss_hot in ``signoff run signoff/lna.toml``; lna:spec:nf_db stays pending.
   * - C3
     - The output junctions grow, and the schematic gain at ss_cold falls from 14.12 to 13.51 dB;
       by hand about 12.3 dB on the extraction.
     - medium
     - Reduced. The units put the input node on their end strips, so the output takes only
       shared inner strips (4.64 um2 a side against 5.22 um2 before). The extracted gain at
       ss_cold is 12.40 dB.
     - The gain_db row at nine corners and the mismatch gain rows at tt (worst 12.40 dB).
   * - C4
     - The dc bench's replicas copy the node d1p, which no longer exists, and the extraction names
       no slice's cascode node.
     - medium
     - Fixed. The input and cascode replicas form one series pair with a cascode node of its own.
     - ``tests/test_benches.py`` compares the bench's margin with the block's own devices at tt;
       the dc bench at nine corners in sign-off.
   * - C5
     - A stacked dummy has its gates on vss and a floating cascode node, so its devices are not
       shorted dummies and LVS counts them.
     - medium
     - Already handled. The dummies at the ends of the pair are the generator's two-finger
       devices with every terminal on vss.
     - LVS in ``signoff run signoff/lna.toml``.
   * - C6
     - The OTA sink follows the bias generator: 1.31 uA at ss_cold to 2.89 uA at ff_hot, 10.5 % of
       sigma over 30 samples at tt, 1.73 uA with the pin at 0.5 V, and a 2.88 um finger beside
       MBN's 3 um fingers.
     - low
     - None now. The plan gives 2 uA at tt, which holds within 5 %; no row bounds iota, so the
       OTA issue must size its bias for this spread at its own pin voltage.
     - ``tests/test_ota_bias.py`` (the dc bench at tt on the extraction); the datasheet lists
       iota at nine corners.

Findings of the plan's review of the bias resistor change
---------------------------------------------------------

The plan's review of the bias resistor change (B1 to B3) read the requirements, the plan's
paragraph on the bias resistor's kind and the work items that build it. Its figures for the
width term come from the kit's ngspice line for res_generic_nd, whose dw follows tol_nfom of the
resistor corner. The tables and signoff load the combined library instead, where the model rndiff
takes dw = -sw_activecd - nfom_dw/2 and sw_activecd comes with the transistor corner (-31.0 nm at
ss, +14.0 nm at ff, LNA document, The width term). The term still widens the resistor at ss, so
the finding stands as written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - At 1 um the kit's width term makes res_generic_nd 0.958 of nominal at ss and 1.046 at ff,
       against the sense in which the same parameter moves the FET channels, and the model's four
       locked corners are the two where the term helps.
     - high
     - The choice searched res_generic_nd at 0.5, 1 and 2 um with the kit's term and with it
       reversed in a copy of the model line in build/choice, and lets the kind win only where it
       wins both. It won with the kit's term at 0.5 and 1 um and lost reversed at every width,
       so res_high_po stays. Both candidates ran on the benches at nine corners.
     - ``bench/resistor_choice.py`` (bench/resistor_choice_results.txt at dcd4a9e, with a direct
       ngspice run that shows the copy is taken); ``tests/test_resistor_choice.py`` (the pick with
       unequal fronts in both orders, the reversed dw against a hand figure);
       ``tests/test_passives.py`` holds res_generic_nd to the kit's formula at ss_hot and ff_hot.
   * - B2
     - ss_hot_res_low's ton rose from 0.662 to 0.788 us with res_generic_nd of the same tt value,
       and a search that varies Cc changes the gate-bias phase that the model cannot estimate.
     - medium
     - Cc was held at most at 32 um in the searches, and the enable bench ran on both candidates
       at nine corners before the kind was chosen. The drawn kind and sizing are unchanged, so
       ton is unchanged and the rule on the slowest corner holds.
     - The nine-corner benches of ``bench/resistor_choice.py`` (LNA document, Candidates at nine
       corners); the enable bench in ``signoff run signoff/lna.toml``.
   * - B3
     - The kit gives res_generic_nd no mismatch term, so the 30 samples would hold RBIAS fixed.
     - medium
     - The kind is not drawn, and the LNA document says plainly that its own mismatch would stand
       in no sample. The mismatch prediction gives an element whose kit model has no mismatch
       term zero sigma and prints it as such; a transistor whose term is removed from a copy of
       the kit's models fails with the device and the file named.
     - ``tests/test_mismatch.py::test_kind_without_a_term_is_printed_not_skipped`` (the
       rbias_nd sizing's RBIAS printed with zero sigma by ``clenza predict``) and
       ``test_removed_transistor_term_fails``.

Design review of the n+ diffusion bias resistor
-----------------------------------------------

Before a kind was drawn, one reviewer with only the plan, the locked limits, the nine corners, the
kit and the present netlist worked the change (RBIAS as res_generic_nd of the same tt value, 1 x
132.2 um) on ngspice benches of its own. It composed each corner from the kit's sky130.lib.spice
sections and r+c files, while the tables and signoff load the combined library's continuous
parameters, so its base figures differ from ours: res_high_po 0.69 x 32 um reads 16120 ohm at tt
there against 15597 ohm in our tables, and the worst NF 4.88 against 4.78 dB on the schematic. It
also found res_high_po noiseless in its composition, which finding 10 shows is not so in the
library that we use. Its differences between variants are what we weigh.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - N1
     - In the kit's hh and ll files the n+ sheet sits at 2.8 sigma (rdn 128.4 and 111.6 ohm/sq)
       while poly sits at 4 sigma; at equal sigma the worst NF with res_generic_nd is 5.01 dB at
       ss_hot.
     - high
     - Not so in the library that the tables and signoff load: its parameters_res_high and
       parameters_res_low set sw_rdn to 132 and 108 ohm/sq, the values the reviewer calls 4
       sigma, so the searches compared the kinds at its equal sigma. The pick keeps res_high_po.
     - ``tests/test_passives.py`` (res_generic_nd against the kit's formula at ss_hot and ff_hot
       on the combined library); ``bench/resistor_choice.py``.
   * - N2
     - The kit varies the poly and n+ sheets on their own, so RL and a diffusion RBIAS can sit at
       opposite corners. The reviewer read NF 5.04 to 5.16 dB at ss_hot_res_low and cascode
       margins of -33 to -14 mV at ff_hot_res_high so crossed.
     - high
     - Confirmed on our library and model: with the n+ RBIAS, NF 5.47 dB at ss_hot_res_low with
       the n+ sheet high, 5.04 dB at ff_hot with it high, and -21.1 mV of cascode margin at
       ff_hot_res_high with it low (ngspice's dc bench -22.4 mV). RBIAS stays res_high_po, so the
       gain and the headroom rest on a ratio of one kind and one width.
     - ``bench/resistor_crossing.py`` (bench/resistor_crossing_results.txt at 36b7696);
       ``tests/test_resistor_crossing.py``;
       ``tests/test_netlist.py::test_gain_resistors_share_a_kind`` and
       ``test_gain_resistors_share_a_width``.
   * - N3
     - The n+ resistor's temperature coefficient (tc1 1.422e-3) lowers the loop's gm 16 % from
       -40 to 85 C against 6 % with poly, which moves current from the hot corners to the cold
       ones, the wrong way for NF at ss_hot.
     - medium
     - The passives tables hold each resistor at its corner's temperature, so the searches and
       the benches weighed NF at ss_hot with it. No change; the kind is not drawn.
     - ``tests/test_passives.py`` (the kit's formula with its temperature factor);
       ``bench/resistor_choice.py``.
   * - N4
     - The kit's width term runs in the FETs' sense and widens the spread (ss_hot over ff_hot
       1.265 at 1 um, 1.151 without the term).
     - medium
     - Holds for the ngspice line that the reviewer read, not for the combined library's rndiff,
       whose term widens the resistor at ss (plan review B1). The choice searched both senses
       and took the kind only where it won both.
     - ``bench/resistor_choice.py`` with its reversed model line.
   * - N5
     - 1 x 132.2 um reads 15532 ohm at 27 C against 16120 ohm for RBIAS, 3.6 % low.
     - medium
     - Not so in our tables: 15599 against 15597 ohm at tt. The searches set RBIAS's length from
       the tables at each width.
     - ``make tables`` (build/tables/tt/passives.json); the tables document, The diffusion
       resistor.
   * - N6
     - The junction adds 79 to 101 fF at rs; the loop still starts from zero and from a supply
       ramp at four corners and settles as before.
     - low
     - None needed.
     - The reviewer's enable and start-up runs only; the kind is not drawn.
   * - N7
     - ton hardly moves with the swap, and at ss_cold the envelope overshoots by 0.9 to 1.0 dB near
       1.1 us, so ton jumps between 0.67 and 1.09 us for nearly equal cases.
     - low
     - The ton row stays pending on the start-up drive. An overshoot figure on the enable bench is
       not built.
     - None yet; the ton row in ``signoff run signoff/lna.toml``.
   * - N8
     - The kit gives the n+ resistor no mismatch term, and 30 samples cannot show that it is
       missing (poly's own term is worth about 0.74 % of Idd).
     - low
     - As B3. The LNA document says so.
     - None; the kind is not drawn.
   * - N9
     - Power-down current is unchanged (0.40 nA at ff_hot); a long n+ resistor needs its own
       p-tap ring away from the input pair.
     - low
     - The layout generator draws res_generic_nd in a p-tap ring of its own; the rbias_nd case
       is clean in DRC, LVS and extraction.
     - ``tests/test_layout.py`` (the generator against Magic at 0.5, 1 and 2 um);
       ``tests/test_rbias_nd.py`` (drawn checks and the model against the rf and dc benches).

Findings of the plan's review of the mismatch and start-up changes
------------------------------------------------------------------

The plan's review of the mismatch and start-up changes (W1 to W3) read the requirements and the
plan's paragraphs on the mismatch prediction, the turn-on estimate and the loop sized for
matching.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - The turn-on estimate charges an nfet pair's input nodes with the tail current, which reads
       1.7 us at ss_cold against 1.38 us on the schematic.
     - high
     - Not built yet: the turn-on estimate and the stiffer gate-bias drive come with the next
       issue. The phases are measured on their own now (loop current, tail reference, gate bias,
       input nodes) at ss_cold, ff_cold_res_high, ss_hot and tt.
     - ``tests/cases/lna/study/startup_phases.py`` (its results file); the estimate's check
       against the enable bench is not built (lna:spec:ton_us).
   * - W2
     - The per-half gain sigma on the schematic is 0.66 dB, so an allowance of 2.5 sigma
       (1.66 dB) does not cover the extracted worst sample, 2.25 dB below nominal.
     - high
     - The predicted sigmas are held within 25 % to sign-off's 30 samples on the extraction (its
       spec/values.csv) with the layout estimate in the model, and to 30 schematic samples
       without it. The sizer's allowance of 3 times the predicted sigma comes with the sizer.
     - ``make mismatch`` (part of ``make test``), whose misses stand in signoff/pending as
       clenza:misses:mismatch_*; ``tests/test_mismatch.py`` for the window, the sums and the
       readers; the allowance is in clenza:sizer.
   * - W3
     - Halving the whole common spread needs about 17 times the loop's area, off the tables'
       length grid.
     - medium
     - The aim is the loop's own share, halved. MBN and MBK went to L 2 um with K from 4 to 6 and
       RBIAS from 32 to 40 um (one unit of its own width), and the pfet mirror and MPT to L 2 um
       at the same W/L. The loop's share of the common gain fell from 0.629 to 0.288 dB at tt on
       the schematic, 300 samples each (LNA document, Mismatch).
     - ``tests/cases/lna/study/mismatch_groups.py`` (its results file);
       ``tests/test_mismatch.py::test_largest_common_gain_group_is_the_studys``; the 30 samples
       in ``signoff run signoff/lna.toml``; the enable bench at nine corners.

Design review of the loop sized for matching
--------------------------------------------

Before the loop was drawn, one fresh reviewer with only the plan, the locked limits, the kit and
the netlist worked the proposed change on ngspice on the schematic: MBN and MBK at L 2 um with K
6 and RBIAS 40 um, MBP, MBM, MPT and MPV at L 2 um at the same W/L, and MOTA at L 2 um. It ran
the rf, dc and enable benches at nine corners, 30 samples at tt and the study of one group at a
time, before and after. The proposal met its matching aim (the loop's share of the common gain
0.589 to 0.226 dB) and every row of the rf and dc benches, and failed the turn-on rule. The
drawn loop differs from the proposal in one device, MPV, which stays at L 1 um (D1).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - The slowest corner's ton rises by 83 ns on the schematic (ff_cold_res_high 1.447 to
       1.530 us), past the 50 ns allowed, because the gates on pb grow from 24 to 96 um2 and the
       loop current settles in 182 ns instead of 88 ns. Putting the whole pfet side back at L 1 um
       keeps ton but loses the halving (MBP and MBM give 0.478 dB).
     - high
     - MPV, which only feeds the gate-bias replica and whose mismatch moves the common gain by
       less than 0.01 dB, stays at L 1 um. On the schematic the slowest corner then reads
       1.438 us (ff_cold_res_high), 9 ns faster than before, and every corner that met 1 us
       still does. A larger start-up injector MSI (2 and 4 um) changed nothing.
     - The enable bench at nine corners in ``signoff run signoff/lna.toml``;
       ``tests/cases/lna/study/startup_phases.py`` before and after (LNA document, Mismatch).
   * - D2
     - At ff_hot_res_high the envelope dips late to -1.04 dB near 1.4 us after the change
       (-0.69 dB before), so ton there jumps from 1.037 to 1.436 us on the schematic; ton sits on
       a cliff at that corner and at ff_cold_res_high.
     - medium
     - The dip belongs to the gate-bias and input-node settling that the next issue's start-up
       drive mends. With MPV at L 1 um the schematic reads 1.413 us there, still under the
       slowest corner. A figure for the largest error after the first entry into the 1 dB band
       is not built.
     - The enable bench at nine corners; the ton row stays in signoff/pending (lna:spec:ton_us).
   * - D3
     - The model's least saturation margin (87.8 mV, ff_hot) lies 23 mV above ngspice's least
       over nine corners (64.6 mV, the tails at ss_hot_res_low).
     - medium
     - The model runs the four locked corners only, so the two figures are taken over different
       corners. At ss_hot, the locked corner where ngspice's least lies, the model reads 82.8 mV
       against 85.0 mV. The crossings are held by the dc bench alone until the model has them
       (review of the work items, I2).
     - ``tests/test_predict.py`` (the margin at tt, ss_hot and ff_cold within 10 mV of the dc
       bench); the sat_margin_mv row at nine corners in ``signoff run signoff/lna.toml``.
   * - D4
     - MPV at L 2 um leaves saturation at the low-rail corners (-14 mV at ss_hot_res_low, +4 mV
       before), so vb would follow vcore there.
     - low
     - MPV stays at L 1 um, so its margin is what it was. It is still -4 mV at ff_hot_low_vdd,
       as before the change, and no row holds it.
     - None; the dc bench prints the core devices' margins only.
   * - D5
     - The model predicts the loop's share 27 to 49 % above the study (0.748 against 0.589 dB
       before, 0.337 against 0.226 dB after).
     - low
     - Much of the gap is the 30 samples' own uncertainty: with 300 samples the study reads
       0.288 dB for the loop, and the model stands 14 % above it. The model's Idd shift per
       device agrees with ngspice within 1 % and its gain shift reads 3 to 11 % high; the rest
       is not found. The study now draws 300 samples, so that it ranks the groups as the model
       does.
     - ``make mismatch`` with its listed misses; ``tests/cases/lna/study/mismatch_shifts.py``;
       ``tests/test_mismatch.py::test_largest_common_gain_group_is_the_studys``.
   * - D6
     - The OTA sink reads 1.98 uA at tt with its pin at vdd, but 1.82 uA at 0.6 V and 1.76 uA at
       0.4 V, because MOTA's drain voltage differs from MBN's.
     - low
     - None now. L 2 um halves the error of L 1 um; MOTA is trimmed at the OTA's own input voltage
       when the OTA is designed.
     - ``tests/test_ota_bias.py`` at the dc bench's pin voltage; the OTA's row in
       signoff/pending.
