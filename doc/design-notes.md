# SAITH design notes

Each design failure met while building SAITH, with its cause and its fix. Figures name
the run that made them; "scratch" means a plain ngspice deck outside the sign-off
configuration, written while designing and not kept in the project.

The text of the five xschem schematics was first written by short scripts outside the
project, which placed each device with its net labels and its size note. They were redrawn
as schematics (wires, signal left to right, supplies top and bottom, labels only where a
net leaves the picture); the new text was written outside the project, by short scripts
for saith_bias, saith_buf, saith_sense and saith_comp and directly for saith_div. The
schematics are kept and edited as they stand, so no generator belongs with them. The section "Schematics redrawn" below
records the netgen run that shows each redrawn netlist equal to the one it replaced.

## Reference (saith_bias)

1. **Stuck on a slow supply ramp.** The first start-up reset its sense node X only by EN
   low. With EN following a slow supply, X rode up with VDD through coupling and leakage,
   the kick device never conducted, and the reference sat at about 70 pA (startup bench,
   settle_us = 20, the run's length). A wider reset device only left X at 0.58 VDD. Fix:
   MXN, gate VBP and source VBN, holds X low whenever the reference is off.
2. **Slow hand-off.** A single NMOS kick (gate VBP, source VBN) turned off before the PMOS
   conducted: 5.3 us to start at tt. Fix: node X holds the kick on until the unit copy
   MXP conducts.
3. **Kit model error.** nfet_01v8 0.42/20 stops BSIM4 at ss -40 C ("Pclm is not
   positive") and the pm bench's operating point failed. Fix: three 0.42/10 in series.
4. **Slow start at ss_cold (2.9 us).** VBP carried 29 PMOS units of 2/8, about 3.8 pF,
   and the kick was weak. Fix: 1/4 units and a stronger enable switch ME: 1.0 us.
5. **Start-up leak at ff 140 C.** A short kick device MS (2/0.15) leaked into VBN and
   raised I_D by 7%. Fix: MS L = 1 um.
6. **Centring.** With I_D at 8/8 of the reference the rising trip at tt was 112.75 C
   (trip bench, tt, 30-sample run). A divider unit moves it about 6 C, too coarse. Fix:
   a ninth unit MD_8 (now MD[8] of the vector MD[8:0]), I_D = 9/8: 114.79 C (trip
   bench, tt).

## Buffer (saith_buf)

1. **Rz could not be set cleanly.** With gm2 about equal to gm1, Rz >= 1/gm2 made gm1 Rz
   about 1, which flattened the loop gain near unity gain, and ff_hot fell below 60 deg.
   Fix: twice the W/L of the load and output devices, Rz = 90 um of res_high_po_0p69.
2. **VA slow at ss_cold (6.1 us from EN) with Cc = 2 pF.** Cc swings from VDD to below
   ground on the tail current while VA first dips by I_tail R_div. Fix: Cc about 1.5 pF and
   the faster start-up: 3.4 us (scratch, ss 1.7 V -40 C).
3. **Phase margin 57.7 deg at ff_hot (58.2 at ff, 1.7 V, 140 C), under the design's own 60 deg
   at corners.** Cause: at ff_hot the tail current rises to 3 uA (the reference follows the low
   poly), so gm1 = 27 uS, while M6 carries the divider's 4.3 uA in strong inversion with its
   mobility down at 140 C: gm2 = 24 uS, 1/gm2 = 41.5 kohm. Rz, 90 um of res_high_po_0p69, fell
   to 39.9 kohm with the poly low, so Rz gm2 was 0.96 (1.23 at tt, 1.55 at ss_cold): the zero
   stayed just in the right half plane and nothing cancelled the output pole. The mirror pole
   (about 10 MHz) costs about 7 deg at every corner, and extraction 3.6 deg more (operating
   points from the schematic; Rz from a scratch deck). Tried on the extracted netlist at ff_hot:
   90 / 110 / 130 um of 0p69 gave 58.1 / 67.7 / 76.4 deg, but 110 um does not fit the cell's
   30 um height as four legs; a 32 x 32 um Cc gave 65.8 deg but does not fit either and slows
   the slew. Fix: Rz = 52 um of res_high_po_0p35, 53 kohm at tt and 50 kohm at ff_hot (1.2/gm2
   there), in the old footprint: the cell stays 83 x 30 um. Extracted, worse HYST state: tt
   84.1, ss_cold 97.1, ff_hot 69.0 deg (`signoff sim signoff/saith.toml pm --corner
   tt,ss_cold,ff_hot`); every crossing at least 68.8 deg (ff, 1.7 V, 140 C; `signoff sim
   study/crossings.toml pm`), each with one 0 dB crossing and 14 to 16 dB of gain margin (read
   from the bench's pm_*.txt by a scratch script). Where gm2 is large the LHP zero lies below
   crossover, so several cold corners read above 90 deg, and the doublet slows VA's settling at
   ss_cold, -40 C from 3.92 to 4.05 us (wake bench); correct_us stays 14.50 us, start-up at
   most 1.28 us, idd_on 12.79 uA. The pm bench lost its estimated wire loads with the macro
   drawn; without them the old Rz read tt 74.2, ss_cold 87.9, ff_hot 58.1 deg.

4. **VA below ground at enable.** CI's wake runs showed VA falling to -0.20 to -0.36 V for
   about 0.7 us after EN at every corner. Cause: with EN low, MCO held M6's gate (net3) at VDD
   while the divider held VA at 0 V, so the Miller capacitor sat charged to VDD. At enable the
   OTA pulls net3 down at I_tail/Cc, and until net3 has fallen by M6's Vsg (about 0.55 V) M6
   is off, so VA, held only by the divider's 300 kohm, follows net3 down through Cc (a scratch
   deck of saith_afe on the schematics: -0.36 V at tt, -40 C, -0.39 V at ss, 1.95 V, -40 C).
   Three fixes were tried on that deck and dropped:
   - An lvt switch in series with Rz, Cc clamped to 0 V while EN is low. VA stayed above 0 V,
     but the switch sits at net3's 0.9 to 1.25 V in the loop, so its resistance and its
     leakage trade against each other: 8/0.35 leaked 8 nA at tt, 27 C (idd_off 25.0 nA against
     17.3), 12/0.45 leaked 1.7 uA at ff, 140 C, and 8/1 all but opened at ss_cold (about 30
     kohm at net3 = 0.9 V; buffer_pm -12 deg).
   - M6's source switched and net3 clamped to VSS. When the source rises, M6's channel forms
     and the drain's share of its charge pulls VA to -0.28 V in a nanosecond.
   - net3 held at VDD less an NMOS threshold by a follower. -0.05 V at most corners but -0.22 V
     at ff, 1.95 V, 140 C, where the follower's leakage sets net3.

   Fix: MCO now clamps net3 to VSS (an NMOS on ENB), and MDS (pfet_01v8_lvt 4/1) opens M6's
   drain from VA while EN is low. M6 idles on with its drain open and Cc idles at 0 V (net3 =
   VA = 0), near its working voltage, so at enable M6 charges VA at once and pulls net3 up with
   it through Cc. VA overshoots to 1.3 to 1.75 V for a few tens of ns, inside blanking, and
   is within 1 mV of its final value 0.5 to 1.8 us after EN, against 1.1 to 3.6 us before. MDS
   is long (L = 1) for a leak of tens of pA at 27 C, and narrow because W = 8 cost 1.5 deg more
   at ff_hot on the schematics; RZ went from 52 to 54 um to recover the rest. Extracted, worse
   HYST state: 84.8 / 98.1 / 69.5 deg at tt / ss_cold / ff_hot against 84.1 / 97.1 / 69.0
   (`signoff sim signoff/saith.toml pm --corner tt,ss_cold,ff_hot`); start-up 0.80 / 1.29 /
   0.61 us as before; idd_off 16.87 nA at tt (17.28 before) and 630 nA at ff_hot, 140 C (539
   before, the lvt MDS leaking at 140 C). VA's lowest value at enable is the wake deck's
   va_min_v (README, "Results").

## Sensor, divider and comparator

1. **Comparator at ff 140 C, low input.** With the low-Vt pair's bodies on the tail, Vsg
   was about 0.2 V and M1 went into triode: no decision at 0.35 V, 2.45 mV offset at
   0.5 V. Fix: bodies to VDD; body effect lifts the tail to 0.77 V.
2. **Regular-Vt pair rejected.** pfet_01v8 needs Vsg of 1.0-1.3 V: the tail hit the rail
   at ss -40 C 1.7 V, and the offset rose to 1-2 mV above 0.65 V. The pair stays low-Vt.
3. **Comparator mismatch over budget.** A 12/2 low-Vt pair with a 4/4 load gave 3.17 mV
   sigma (scratch, tt_mm, seeds 1-30). Fix: a 24/3 pair and a 4/12 load: 1.73 mV.
4. **Switch on-resistance.** 4/0.15 gave 681 ohm on the ss model at 140 C and 1.7 V,
   over 0.25% of R_top + R_bot (661 ohm). Fix: W = 8 um, at most 329 ohm.

## Sequencer (saith_seq)

1. **Yosys could not find the kit's Liberty.** A Yosys script does not expand $PDK_ROOT.
   Fix: the script links the tt Liberty into build/seq first.
2. **The tie cell's open output read as a missing input.** In Yosys's JSON a cell's pin
   directions list only connected pins. Fix: saith.seqnet takes directions from the
   Liberty cells that Yosys writes into the same JSON.
3. **The benches simulated other gates than the flow drew.** The project's Yosys script made 24
   cells; the flow synthesised rtl/saith_seq.sv again and drew 40 (its port buffers, clock tree
   and resizing). Fix: make runs the flow once (flow/run.sh in build/flow) and the flow's final
   gate netlist goes into SPICE (Yosys reads 6_final.v against the kit's Liberty, saith.seqnet
   writes it); the project's synthesis script went.

4. **Power-down current rose with the drawn sequencer.** idd_off went from 9.66 to 17.28 nA at
   tt when the benches began to simulate the flow's sequencer as drawn, and no cause was
   recorded. Two runs of the extracted macro's supply deck at tt, 27 C (scratch copies of the
   supply bench's deck, EN low, 4 to 9 us): 16.87 nA with the clock running, 0.95 nA with CLK
   held low. So 15.9 nA is clock charge, the rest leakage of the whole macro. The sequencer
   alone from the kit's SPICE (no wiring capacitance), every cell on its own supply in a
   scratch deck: 8.85 nA in all, 8.43 nA of it the clock gate (dlclkp_1), whose clock
   inverters toggle at 1 MHz while its latch holds GCLK low, every other cell under 0.04 nA,
   and the flow's clock buffers behind the gate nothing. The earlier 9.66 nA simulated the
   clock gate from the kit's SPICE, which carries no wiring capacitance inside the cell; drawn
   and extracted, its clock pin costs about 15.9 nA, as the architecture's estimate of 26 fJ a
   cycle (15 nA) has it. No cell that the flow adds draws current in power-down, so nothing
   was removed: the clock gate is what keeps every flop still with EN low, and a gate that
   draws less would have to be drawn by us.

## Benches

1. **Trapezoidal ringing in the startup bench.** The emitter current rang by +/-2.5%, so
   the settling time read as the run's length. Fix: gear integration in that deck.
2. **Flops settling to wrong states.** In the func bench at tt, READY never rose in two of
   six cases: the blanking counter skipped and repeated values. With ngspice's default
   reltol of 1e-3 the kit's flops, whose netlists carry no junction areas and so almost no
   internal capacitance, took wrong states between 2 and 5 ns steps (READY at 10.0 us, 11.5 us
   or never, depending on the step). Not a circuit fault: with 0.5 ns steps, or with
   reltol 1e-4 at any step from 1 to 10 ns, READY rose at 16.5 us, 14.5 us after EN, in
   every trial. Fix: reltol = 1e-4 for every simulation of the configuration.
3. **Sign-off too slow on the extracted blocks.** The first whole `signoff run
   signoff/saith.toml` with all three analog blocks extracted took 41 min (220 CPU-minutes,
   beside a study run); a trip deck took about 5 min. Cause: with the kit's ngspice
   settings (ngbehavior hsa), every point of a temperature sweep failed its direct Newton
   try and was solved by gmin stepping (900 of the trip deck's 964 points), and the
   sweeps stepped 1 C and 0.01 C. Fix: the option noopiter (straight to gmin stepping; on
   a 31-point sweep the same solutions to the last digit in 3.5 s against 6.5 s), and
   sweeps of 2 C then 0.02 C within 1.2 C of the coarse crossing (484 points). The trip
   deck takes 35 s at tt, the whole run 16 min (`signoff run signoff/saith.toml`, 957 s),
   and the trips move by at most 0.01 C.

4. **The pm bench read the phase margin high.** The loop was broken by a series voltage source
   alone between VA and VFB. Above about 50 MHz its gain rose back through 0 dB (near +5 dB at
   1 GHz, at every corner and state): the source drives the OTA's input gate against VA's own
   capacitance, so VA's impedance is no longer small beside the open end's. At the crossing
   (2.4 MHz) the error was 1.4 dB and 5 deg: the bench gave 62.5 deg at ff_hot where
   Middlebrook's two injections give 57.7 (the datasheet's plotting runs, decks written outside
   the project). Fix: benches/pm.sp injects a voltage and then a current and combines them,
   T = (Tv Ti - 1)/(Tv + Ti + 2). The figures now (`signoff sim signoff/saith.toml pm --corner
   tt,ss_cold,ff_hot`, worse HYST state first): tt 73.8 / 78.0, ss_cold 87.6 / 90.7, ff_hot
   57.7 / 63.1 deg. The row (55 deg) holds; the architecture's target of 60 deg at corners does
   not at ff_hot, and no circuit change was made for it then (mended since: "Buffer", note 3). Rerun at the crossings (`signoff sim
   study/crossings.toml pm`), every crossing meets 55 deg: the least is 57.8 deg at ff, 1.7 V,
   140 C; then fs 1.7 V 140 C 62.6, tt poly low 67.4, sf 1.7 V 140 C 69.3; every other above 70.

5. **Sign-off too slow on the extracted macro.** The first whole `signoff run
   signoff/saith.toml` with the macro extracted took 1331 s in its spec check alone, and the
   three configurations about 37 min together, against 20 min for CI. Cause: the sequencer. On
   an 8 us wake deck, saith_afe alone took 2 s and 2036 Newton iterations; with the flow's 40
   gates (540 transistors, as the kit's SPICE) beside it, 30 s and 7860. The flow's default
   clock tree of three clkbuf_16 and its six port buffers held 168 of those transistors, and
   each clock edge cost about 36 time steps at reltol 1e-4. Fix: the flow draws no port buffers
   and builds its clock tree from clkbuf_2 (34 gates, 420 transistors; its slacks and violations
   unchanged: flow/config.mk), which took that deck to 20 s; and the whole-macro decks (wake,
   func's cases) limit their step to 20 ns, not 5 ns, which took a 30 us wake run from 86 s to
   57 s (5156 time steps against 9530), with every figure within 0.01 us (tt, -40 C: correct_us
   14.497 both, va_settle_us 2.954 against 2.961; decks copied from `signoff sim` runs). The
   supply deck keeps its 2 ns limit: at 5, 10 and 20 ns idd_off read 16.39, 16.60 and 16.61 nA
   against 17.26 nA, a 4% error in the integrated clock-pin charge, and it is one run. The
   whole-macro decks also take ngspice's KLU solver (benches/macro.cir), 13% faster on the
   wake deck (two pairs of runs side by side: 78 s against 90 s) with the same figures, and so
   does the front-end leg of the trip, line and model decks (benches/afe.cir): a trip deck at
   tt took 31 s against 39 s, to the same trips to 0.01 C; the model's trip_err_c at tt went
   from 0.0824 to 0.0823 C. The pm, startup and noise decks keep the default solver (KLU
   breaks .noise). With these, and the three
   configurations run at once by `make signoff`, CI's time is in the README.

## Warning threshold (saith_bias's I_W, the second pnp and comparator)

I_W comes from four of the diode mirror's 1/4 units on VBP: three fixed (MW) and one steered
(MWH). The steered unit never stops: two 0.42/0.5 PMOS switches send its current to I_W or to
VSS, gated by WHYST and by WHYSTB from a small inverter inside the reference, so its drain stays
put and N_W steps cleanly from 9/4 to 3. Its headroom on the schematic: 0.57 V across the unit at
ss, 1.7 V, -40 C, in either position, 1.05 V at ff_hot. V_D - V_W is 16.1 mV at ss, -40 C
(V_T ln 9/4 gives 16.3) and 29.3 mV at ff, 140 C (28.9). The four I_W units sit inside MD's
common-centroid array, so their centroid is the array's centre; the second pnp sits directly
above the first, and the WARN comparator is the same saith_comp cell above the main one.

1. **WARN's sweep windows were lost.** A `meas` result lives in its sweep's plot, so it is gone
   once the next `dc` runs ("vector t_warn_coarse is not available"). Fix: the windows are kept
   as control variables (`set warn_lo = $&lo`) before the next sweep.
2. **A failed fine sweep could pass silently.** If a fine `dc` does not run, `wrdata` writes the
   previous plot again, which could read as a valid fine sweep. Fix: saith.trip refuses a fine
   sweep that is not finer than a quarter of the coarse step (tests/cases/sweeps/coarse_as_fine.txt).
3. **MBP2's column hit the start-up stack.** An extra NMOS column and its dummy ran into MXN
   (difftap.3, licon.2, li.3, ct.2 and m1.2 in `signoff run signoff/saith_core.toml --only
   drc,lvs`). Fix: MBP2 stands where MBP's right dummy was.
4. **The steering switches' stubs shorted their gate pads.** Source and drain dropped straight
   past the bottom gate contacts (m1.2), which also failed saith_bias's LVS. Fix: the source
   jogs left and the drain right before dropping.
5. **A test case failed on the wrong message.** The first cold_no_wtrip.txt crossed at 100 C,
   so another refusal came first. Fix: its main crossing at 115 C.

## Drawn core (layout/saith_core.tcl)

1. **Resistor units lost their implant.** A GDS written in a Magic session after its full
   DRC (`drc style drc(full)`, `drc check`) had no RPM implant (86/20) on the res_high_po
   units, so extraction read res_generic_po and LVS failed. Fix: the build only draws and
   writes the GDS; DRC is signoff's, in sessions of its own.
2. **Layout drawn at twice its size.** Magic's `box values` reads internal units (0.005 um)
   but takes lambda (0.01 um) when it sets the box. Fix: every coordinate goes through the
   script's `um` helper, which gives microns with their unit.
3. **Devices misplaced in the comparator.** After `magic::gencell`, `cellname list self`
   names the generator's cell, not the parent. Fix: the comparator's procedure keeps its
   parent's name and loads it back.
4. **Latch-up rule LU.3.** The input pair's outer fingers lay more than 15 um from an n-well
   tap. Fix: n-well taps beside the pair and under it (strapped in local interconnect).
5. **The core's row could not pass with the front end undrawn.** In signoff/saith_core.toml,
   with saith_bias and saith_buf listed as not drawn (`layout = ""`), core_rise_trip read
   "saith_bias, saith_buf has no layout yet; met on the schematic" and failed, though the
   core was extracted (114.46 to 115.30 C; `signoff run signoff/saith_core.toml`, spec).
   signoff judges a row on extracted netlists only when every analog block that its bench
   holds is drawn, and the trip bench needs the reference and the buffer around the core.
   Fix: both drawn too (layout/saith_frontend.tcl), each its own cell.

## Drawn front end (layout/saith_frontend.tcl)

1. **Buffer input pair too far from its tap.** Two 10/2 fingers a device put the pair's far
   diffusion about 16.4 um from the substrate tap (LU.3). Fix: four 5/2 fingers a device,
   D A B B A A B B A D, within 15 um.

## Schematics redrawn

The five leaf schematics were redrawn (wires, signal left to right, VDD at the top and VSS
at the bottom, matched pairs and mirrors symmetric, labels only where a net leaves the
picture, each size note beside its device). Unit devices became xschem vector instances
(RT[1:44], RH[1:13], RB[1:43], RD[1:4] in saith_div; M3[7:0], M4[7:0], M2[7:0], MD[8:0],
MBN[3:0] in saith_bias; MT[3:0] in saith_buf); the netlist still gives each unit its own
instance. Nets inside saith_bias and saith_buf that carry no label now take xschem's own
names (net1, ...); no bench probes them.

Run: each new netlist (make, build/cells/NAME.spice) against the one it replaces (written
from the schematics of the first cut, commit 4fe8c84), both with their `**.subckt` and
`**.ends` lines uncommented:

    netgen -batch lvs "old.NAME.spice NAME" "new.NAME.spice NAME" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.NAME.txt

| cell | netgen's last line |
|---|---|
| saith_bias | Final result: Circuits match uniquely. |
| saith_buf | Final result: Circuits match uniquely. |
| saith_sense | Final result: Circuits match uniquely. |
| saith_div | Final result: Circuits match uniquely. |
| saith_comp | Final result: Circuits match uniquely. |

netgen merges parallel and series units before it compares; a line-by-line comparison of
every device's model and parameters (junction areas included), with the vector names
written back as plain ones, found them equal too (53, 17, 1, 105 and 19 devices).

One slip met on the way: xschem's SVG export without the kit's xschemrc
(`--rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc`) draws every kit symbol as a
missing one; the renders used to check the drawings were made with it.

## Crossing study

Run outside CI, once on this tree: `make study-cross` (study/crossings.toml: `signoff sim
study/crossings.toml trip pm startup wake -j 3`, about 17 min) and `make study-model` (the model
bench at the same corners, `signoff sim study/crossings.toml model -j 3 --out build/study-model`).
The wake runs on the macro's extraction, the other benches on the analog blocks' extractions.
Trips in C, pm the worse HYST state in deg, startup settle_us, wake correct_us and the front end
settled before READY at -40 / 140 C in us, VA's lowest value from EN to READY at -40 / 140 C, and
the model's trip_err_c and warn_err_c:

| corner | rise | fall | hyst | WARN rise | WARN fall | WARN hyst | rise less WARN | pm | startup | wake | settled before READY | VA min at enable | model: trip / WARN error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 1.95 V -40 C | 115.67 | 75.83 | 39.84 | 101.95 | 97.33 | 4.62 | 13.72 | 98.8 | 1.10 | 14.50 / 14.50 | 13.3 / 13.7 | 1.7 / 2.7 mV | 0.022 / 0.015 C |
| ss 1.95 V 140 C | 115.67 | 75.83 | 39.84 | 101.95 | 97.33 | 4.62 | 13.72 | 83.3 | 0.83 | 14.50 / 14.50 | 13.3 / 13.7 | 1.7 / 2.7 mV | 0.022 / 0.015 C |
| ss 1.7 V 140 C | 115.29 | 75.59 | 39.70 | 101.59 | 96.97 | 4.62 | 13.70 | 82.9 | 0.82 | 14.50 / 14.50 | 12.6 / 13.7 | 1.7 / 2.0 mV | 0.005 / 0.005 C |
| ff 1.7 V 140 C | 114.05 | 74.53 | 39.52 | 100.47 | 95.89 | 4.58 | 13.58 | 68.9 | 0.67 | 14.50 / 14.50 | 13.4 / 13.8 | 1.1 / 17.5 mV | 0.036 / 0.015 C |
| ff 1.95 V -40 C | 114.43 | 74.77 | 39.66 | 100.83 | 96.23 | 4.60 | 13.60 | 84.6 | 0.84 | 14.50 / 14.50 | 13.6 / 13.8 | 1.4 / 22.4 mV | 0.015 / 0.025 C |
| sf 1.7 V -40 C | 113.87 | 74.05 | 39.82 | 100.21 | 95.61 | 4.60 | 13.66 | 96.2 | 1.40 | 14.50 / 14.50 | 12.8 / 13.7 | 0.7 / 0.2 mV | 0.005 / 0.015 C |
| sf 1.7 V 140 C | 113.87 | 74.05 | 39.82 | 100.21 | 95.61 | 4.60 | 13.66 | 80.2 | 0.77 | 14.50 / 14.50 | 12.8 / 13.7 | 0.7 / 0.2 mV | 0.005 / 0.015 C |
| fs 1.7 V -40 C | 114.45 | 75.31 | 39.14 | 100.97 | 96.41 | 4.56 | 13.48 | 86.4 | 1.15 | 14.50 / 14.50 | 13.2 / 13.8 | 2.0 / 45.9 mV | 0.045 / 0.025 C |
| fs 1.7 V 140 C | 114.45 | 75.31 | 39.14 | 100.97 | 96.41 | 4.56 | 13.48 | 72.9 | 0.74 | 14.50 / 14.50 | 13.2 / 13.8 | 2.0 / 45.9 mV | 0.045 / 0.025 C |
| ss 1.7 V -40 C, res and cap low | 114.95 | 75.41 | 39.54 | 101.27 | 96.67 | 4.60 | 13.68 | 86.6 | 1.16 | 14.50 / 14.50 | 13.2 / 13.8 | 1.3 / 1.5 mV | 0.015 / 0.005 C |
| ff 1.95 V 140 C, res and cap high | 114.77 | 75.01 | 39.76 | 101.15 | 96.53 | 4.62 | 13.62 | 82.7 | 0.87 | 14.50 / 14.50 | 13.3 / 13.5 | 1.7 / 28.0 mV | 0.015 / 0.020 C |
| tt, poly alone high (sw_func_rdp 1.0) | 112.53 | 72.95 | 39.58 | 99.01 | 94.45 | 4.56 | 13.52 | 90.4 | 0.98 | 14.50 / 14.50 | 13.1 / 13.7 | 1.4 / 6.9 mV | 0.015 / 0.015 C |
| tt, poly alone low (sw_func_rdp 1.0) | 117.67 | 77.77 | 39.90 | 103.83 | 99.17 | 4.66 | 13.84 | 78.2 | 0.78 | 14.50 / 14.50 | 13.5 / 13.9 | 1.1 / 5.4 mV | 0.005 / 0.005 C |

Every row's limit is met at every crossing, the warning threshold's own rows among them: WARN
rises between 99.01 and 103.83 C (95 to 105), falls 4.56 to 4.66 C lower (at least 2), and lies
13.48 to 13.84 C below the trip (10 to 20). The least margins: the buffer's 68.9 deg at ff, 1.7 V,
140 C (row 55, the architecture's 60); the start-up's 1.40 us at sf, 1.7 V, -40 C (row 5 us);
every wake 14.50 us, the front end settled 12.6 us or more before READY; VA never below 0.2 mV
at enable; the model within 0.045 C of the transistors on the main trips and 0.025 C on WARN.
The poly alone moves WARN with the trip (99.01 and 103.83 C about 101.17 C at tt), since both
rest on the same diode. Pairs of corners that differ only in temperature repeat the trip, model
and startup figures, because those benches set their own temperatures.

Earlier runs of this study, on the schematics and on the blocks before the macro and WARN were
drawn, met every row too; their tables are in this file's history in git.

## Model (model/saith.va) and its bench

The model is the architecture's section 7 in Verilog-A, compiled by OpenVAF (`make model`);
its bench (saith.model) fits it at each corner to the blocks' transistor simulations (saith.fit:
V_D at 55, 95 and 135 C from saith_afe; the comparator against a forced tap at two VA values in
each hysteresis state) and compares its trips with the trip deck's.

1. **The model dipped FLAG at READY on a hot die.** With FLAG = 1 - (1 - x) r (1 - TFORCE) as
   the architecture first wrote it, func's hot case at 117 C saw FLAG fall to 0.20 V at 16.1 us
   (model bench, tt, while it was being written). Cause: x is HYST, held at 0 while waking and
   following READY & TRIP only a time tau after READY; the circuit's FLAG = !READY | TRIP |
   TFORCE reads TRIP, which is already high at READY. Fix: FLAG = 1 - (1 - x) (1 - y)/2 r
   (1 - TFORCE), the comparator's decision beside the state, as the circuit has it. The trips
   are unchanged; in the drop case FLAG falls at release, as the circuit's does.
2. **The keep case dropped on the model.** With tau = 1 us (the comparator's decision budget),
   func's 3 us TFORCE pulse left x at 0.95, whose tap lies 3.8 mV under the hot tap, below V_D
   at fall + 2 C (3.5 mV margin), so the state dropped at release. Cause: one tau stood for
   both the comparator and the gates from TFORCE to HYST. Fix: tau = 100 ns.
3. **A stale measure in the comparator deck.** A `let half` vector is lost when a new `dc`
   opens a new plot; the next `meas` failed and the fine window was placed from a stale value
   (a 1200-point sweep). Fix: half recomputed after every sweep, as the trip deck does; the fit
   refuses a fine sweep that misses the coarser crossing.
4. **The buffer made the comparator deck slow.** With the buffer at unity gain on an unloaded
   node the sweeps took four times as long and gave the same crossings to the microvolt. Fix:
   the comparator deck forces VA and leaves the buffer out (I_BN open).

The fit once had one comparator offset, the mean of the two trips', which cost up to 0.29 C a
trip (the offset differs between the cold state at 115 C and the hot one at 75 C by 0.45 / 1.16 /
0.16 mV at tt / ss_cold / ff_hot). It now takes each offset at its own trip's common mode: the main
comparator at the rising trip and at the release, the WARN comparator at the WARN rise and at
the WARN fall, and the buffer's offset in each HYST state (vbor, vbof). TRIP switches within 1 uV
of V_D, so V_w is set to half the fine step (5 uV), an upper bound.

5. **The thermal record lost its timestep at WARN's rise.** `make thermal` stopped with
   "Timestep too small" at node warn. Cause: N_W was interpolated linearly in w and then its log
   taken, and a Newton guess of w far below 0 made the log's argument negative. Capacitance on
   the outputs only moved the failure. Fix: ln N_W is interpolated linearly in w, and the
   output capacitance went again; the record then ran 20 WARN cycles.
6. **Figures from a thermal record that stopped early.** The record printed warn_cycles = 6 from
   a run that died at 1.157 s. ngspice's control language reads `else if` as a plain `else`.
   Fix: no figure unless the run reaches 3 s, written with nested `if`.
7. **The model released about 0.06 C late.** The model's ramps were solved at 1 us steps, ten
   times the states' 100 ns time constant, and the trapezoidal rule pushed x to 1.0017 at the
   release, which held the hot tap. Fix: at most 50 ns a step, the output still written every
   1 us; the model then lands on its own equations within 0.012 C.
8. **A release error of -0.075 C at tt.** One mean buffer offset, where the circuit has 0.578 mV
   at the rise and 0.143 mV at the release. Fix: vbor and vbof (-0.035 C); the WARN offsets taken
   at the VA the circuit has at 101 and 97 C then brought every error to 0.015 C or less (model
   bench, `signoff sim signoff/saith.toml model --corner tt,ss_cold,ff_hot`).
9. **Icarus would not force the comparator outputs** in the logic bench (an automatic variable,
   and a `logic` driven by a port). Fix: the forced values live in module-level variables, and
   model/saith.sv declares its internal nets as `wire`.

Planted fault 1 (mirror_quarter) moves the model with the circuit: on a copy of the project with
the patch applied (`make all`, then `signoff sim signoff/saith.toml trip model --corner tt`), the
transistors' rising trip is 90.21 C and the model's 90.09 C (trip_err_c 0.12 C); the fitted V_D0
at 95 C falls from 0.5549 to 0.5066 V (48 mV, V_T ln(9/2) at 95 C is 44 mV) and eta moves from
6.078 to 6.108, while the divider and comparator parameters are unchanged. In signoff run's faults
check the fault takes rise_trip to 89.91 to 90.61 C over the three corners.

## Sequencer's bench, reset test and flow

1. **Outputs unknown through the whole logic bench.** EN was set low by its declaration, which
   makes no edge, so the flops' asynchronous clear (negedge en) never acted in simulation. Fix:
   the bench drives EN from unknown to 0 at 100 ns. The silicon is unaffected (the clear is a
   level at the flops' reset pins); the datasheet tells SoC simulations to do the same.
2. **The reset test counted two unknowns at 2100 ns.** A periodic sample fell in the time step
   in which EN fell, before the clear acted. Fix: samples are offset 25 ns from every input
   change and clock edge.
3. **Hold-fix cells on s2 to cnt.** The flow added delay cells because the 1 ns clock
   uncertainty applied to hold too. Fix: 1 ns on setup only and 0.05 ns on hold; the repaired
   netlist has no hold-fix cells.
4. **Both slacks printed as 0.000 ns.** `sta::worst_slack_cmd` returns seconds. Fix:
   `sta::worst_slack -max/-min`, which returns ns.
5. **Verilator rejected the lint waiver file.** A comment that begins with "Verilator" is read
   as a pragma. Fix: the comment was reworded.

## The macro drawn whole (layout/saith.tcl) and the flow's sequencer

Floorplan, as built (214.3 x 128.1 um; y up, not to scale). The buffer (mirrored in the
135-degree line) is on the left and the core beside it, with the WARN comparator above the main
one. The reference is turned 180 degrees over the two comparators and overhangs the sequencer,
so that its EN and WHYST pins lie between its bias pins above and its current pins below. The
sequencer is a 36.8 x 65.28 um column on the right, outside the substrate tap ring, facing the
comparators' output side (TRIP, WTRIP), not their inputs: V_D, V_W and TAP enter the comparators
from the left, and the pnp pair lies in the core's middle.

```
    +------------------------------------ VDD bus (metal3) ------------------------------------+
    |                          EN run =======================================================+  |
    |                          WHYST run ===================================================+ |  |
    | +------------------------------- tap ring (VSS) ---------------------------------+   | |  |
    | |                         +- saith_bias (180), pins on its left edge -----------+ |   | |  |
    | |                         |< I_BP, I_BP2                                        | |   | |  |
    | |   I_BN over the divider |< WHYST, EN (dropping from the runs, across the ring)| | WHYST EN|
    | |  ====================+  |< I_W, I_BN, I_D                                     | |   | |  |
    | | +- saith_core -------|-+|                                                     | |   | |  |
    | | | divider   V_D, V_W | |+-----------------------------------------------------+ |   | |  |
    | | |           between  | +-- channel: I_BP2, I_BP --+                             |   | |  |
    | | |           VSS      |  +- WARN comparator -----+ |                             |   | |  |
VBG=|=+ |           shields  |  |           WTRIP ======|=|==+  +---- ring step ------+   | |  |
 EN=|=| |             pnp    |  +-----------------------+ |  |  |  WHYST, EN runs =========+=+  |
    | | |             pnp       +- comparator ----------+ |  |  | +- saith_seq ---------------+
    | |+-+ saith_buf (90h)      |           TRIP ======|=|==|==|=|= left, top down:   READY   |= READY
    | || | EN, VBG, I_BN on top |           EN =====+  | |  +==|=|= wtrip trip en     TFORCE  |= TFORCE
    | || | VA, VFB at bottom    |                   |  | | spine|=|= whyst hyst       WARN    |= WARN
    | |+-+=== VA ===+ HYST pin  +-------------------+--+ |     | |                   FLAG    |= FLAG
    | | EN antenna diode === EN bus (metal3) ============+     | |                   CLK     |= CLK
    | +--------------------------------------------------------+ +---------------------------+
    +===================== HYST (metal3, outside the ring) =====+ columns: WTRIP TRIP HYST WHYST EN
```

| part | x (um) | y (um) |
|---|---|---|
| buffer (90h) | 3.6 to 33.6 | 8.0 to 91.0 |
| core | 35.6 to 168.6 | 5.0 to 111.3 |
| main comparator | 112.6 to 168.6 | 5.0 to 39.6 |
| WARN comparator | 112.6 to 168.6 | 41.0 to 75.6 |
| reference (180) | 112.2 to 202.2 | 78.6 to 122.6 |
| sequencer | 177.5 to 214.3 | 4.5 to 69.8 |

V_D and V_W run about 29 um each between VSS shields (metal3 at x = 104.3, 106.1 and 107.9 um)
and cross nothing digital; V_D's stub crosses V_W's column once, metal2 over metal3, which the
reference's turn forces. EN and WHYST run outside the tap ring, over the sequencer and round the
reference's right end, and drop to its pins across the ring; WHYST is about 254 um long and EN
about 250 um longer than before, and EN's antenna diode still covers it (0 violations).

1. **Cell names clashed between the three analog GDS.** The kit's generator names its cells by a
   hash of the parameters, so nfet_01v8_QZED9V is in the core, the reference and the buffer, and
   pfet_01v8_F4EN92 in the core and the reference; Magic reused the first definition, with only
   "cell definition reused" in its log. `gds unique` with read-only cells then wrote a GDS that
   KLayout could not read ("Structure name not found"). Fix: the reference and the buffer are
   read as editable cells and their device cells renamed saith_bias_* and saith_buf_*; the core
   and the sequencer are read read-only.
2. **The core redrawn on read.** Read as editable, the core's copy of the kit's pnp cell was
   redrawn by Magic (layers 82/44, 93/44, 94/20 and 236/0 changed). Fix: the core is read
   read-only and written back as it was read.
3. **Top-level wires painted into the reference.** The helpers that load a child cell to read
   its labels left it as the edit cell. Fix: each returns to saith.
4. **Every stripe at one x.** `findlabel` with the box in another cell's window kept the old
   value. Fix: the box is set in the loaded cell first, and a missing label stops the script.
5. **The sequencer placed 2.48 um high.** The flow's die boundary becomes the cell's FIXED_BBOX,
   by which `getcell` places it, while the painted box starts at y = 2.48; EN, CLK, TFORCE and
   FLAG missed the sequencer's pins, and LVS reported "port EN lacks 1 nfet_01v8 gate". Fix:
   placed and transformed by FIXED_BBOX.
6. **DRC in a kit cell of the sequencer.** The flow platform's copy of
   sky130_fd_sc_hd__clkdlybuf4s15_1 is an older drawing whose poly encloses a licon by 0.07 um,
   which Magic reports as licon.8a, and the macro's LVS lost that buffer's gate. Fix: the flow
   takes the kit's own cell GDS (`override export GDS_FILES` in flow/config.mk).
7. **EN failed the antenna check.** About 340 um of metal3 reaching gates only gave a ratio of
   632 against 400. Fix: the kit's diode (diode_pw2nd_05v5, 1 x 1 um) on EN, in the layout and
   in spice/saith.spice; its size is written in um, since the kit's models set scale=1u. VBG,
   CLK and TFORCE pass with no diode.
8. **Metal3 notches at wire corners.** L-shaped joins of wires ending on their centre lines left
   notches (m3.1). Fix: each segment grows by w/2 at its ends.
9. **LEF pins off their metal.** `lef write` grew the 0.8 x 0.3 um pin rectangles by 0.24 um
   beyond their metal, which signoff's LEF check refused. Fix: 1.0 x 0.4 um pin rectangles, and
   the supply pins cover whole stripes.

10. **obsm4 erased the supply stripes.** obsm4 sits on the metal4 plane, so painting it before
    extraction removed the stripes ("saith: 15 warnings", one at each stripe's corner). Fix:
    obsm4 is painted last, straight before `lef write`, after the GDS and the antenna check.
    The LEF's metal4 pins and obstructions then cover 95.0% of the macro, against 13.4%
    (the rest is Magic's 0.4 um gap beside each stripe).
11. **The old floorplan with the new cells.** The taller reference and the WARN comparator
    took the space that the reference had used; extraction found 30,631 errors and the antenna
    check ran for more than 10 minutes. Fix: the floorplan above.
12. **A fault patch lost its header.** Regenerating fault 5 read its header from the file that
    the shell's redirect was writing, which emptied it first. Fix: the header restored from the
    last good copy; patches are now rewritten through a temporary file.
13. **EN and WHYST ran 2 um from the reference's resistor** inside the ring. Fix: both moved
    outside the ring; size, DRC, LVS, wake and func did not change.

## Datasheet plots (doc/plot_datasheet.py) and the noise estimate (benches/noise.sp)

1. **The noise deck lost a figure between analyses.** "vector t_rise_c is not available": an
   ngspice vector belongs to the analysis that made it, and a later `.dc` changes the current
   plot. Fix: figures are carried between analyses in variables (`set NAME = "$&VEC"`).
2. **The wake waveform was 0.8 MB a run** (14,000 points at 10 digits). Fix: after the figures
   are printed, the deck interpolates onto the 5 ns grid and writes 5 digits (0.44 MB, in the run
   folder only).
3. **A plot of 98 kB.** Fix: the script cuts each PNG to a 64-colour palette (28 kB).
4. **`make datasheet` stopped at the supply runs.** `signoff sim` exits 1 on a missed row, and
   `--corner` judges idd_off's tt-only row at ff_hot, where 140 C draws 539 nA. Fix: the target
   lets exit 1 through, and the script takes only figures that signoff recorded
   (spec/values.csv), so a failed run still stops the plots.

The noise estimate's method (benches/noise.sp, moved here from the deck's header): servo off,
the rising trip from a coarse and a fine .dc sweep, and the slope of V_D - TAP from t_rise - 1 to
t_rise + 1 C; servo on at t_rise, .op, then .ac from a test current into V_D gives the comparator's
gain A(f) = v(TRIP)/(V_D - TAP), and .noise at TRIP divided by A0 = |A(1 Hz)| gives the noise at
the comparator's input of every device in the front end, weighted by |A(f)/A0|^2. The band is
1 Hz to 1 GHz shaped by the comparator's response, since TRIP reaches FLAG through gates only;
below 1 Hz the MOS flicker noise is a slow drift of the offset, which the mismatch and corner
budgets hold. The bandgap is an ideal source: only its 20 kohm source resistance makes noise,
printed apart (vbg_source_uv). Checked on the deck at tt: the kit's poly resistors make thermal
noise in .noise without a flicker term (the divider's units give 12.7 uV of the 44 uV at the
input), and starting the band at 0.01 Hz adds 3%.

The wake runs once showed VA dipping below ground right after EN, to -0.34 V at -40 C for
about 0.7 us (`make datasheet`, wake at tt). The cause was the Miller capacitor idling at VDD;
it is mended ("Buffer", note 4), and the wake plot now starts VA from 0 V upward.
