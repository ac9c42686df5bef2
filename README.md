# SAITH: a thermal-shutdown hard macro on SKY130

SAITH guards the power-amplifier driver of a 2.4 GHz radio SoC. Its flag rises when the die
reaches 115 C and falls when it cools to 75 C, across process, from a 1.7 to 1.95 V supply over
-40 to 140 C. The threshold is a resistor ratio of the chip's bandgap voltage compared with a
pnp_05v5 diode voltage, not a current through an absolute resistor (SAITH specification,
sections 1 and 2). A second output, WARN, rises about 13.6 C below the trip, near 101 C, so the
SoC can back the PA off before it must stop it (SAITH specification, section 9). A wake-up
sequencer blanks both while the analog blocks settle, and with enable low the macro draws only
leakage and holds FLAG and WARN asserted.

SAITH is drawn as one hard macro with a LEF abstract: the reference, the buffer and the core
(two sensors, the divider with its hysteresis switch, two comparators), each drawn in Magic from
the kit's own devices, and the sequencer as the kit's OpenROAD flow draws it, placed and wired
by one short Magic script. The whole-circuit benches simulate the macro's extracted netlist, the
sequencer's gates included; the front-end benches simulate the analog blocks' extracted
netlists. A Verilog-A model, fitted at each corner to the blocks' transistor simulations, stands
in for records too long for the transistors. The datasheet is doc/datasheet.md.

## Block diagram

```
                 +----------------- saith_afe (spice/saith_afe.spice) ---------------------+
 EN ---------+-->| saith_bias: weak-inversion beta multiplier, start-up                   |
             |   |   I_BN ---------> saith_buf: NMOS 5T OTA -> PMOS CS, Cc + Rz           |
 VBG --------------------------------->  (+)            unity gain, VA = VBG              |
             |   |   I_D = 9 units, I_W = 4 units (one steered out by WHYST), I_BP, I_BP2 |
             |   |   +--------------- saith_core (spice/saith_core.spice) ---------------+
             |   |   |  saith_div: VA -44u- H -13u- TAP -43u- VSS (res_high_po)          |
             |   |   |             NMOS switch H-TAP, gate HYST (closed = hot)           |
             |   |   |  saith_sense x2: V_D fed by I_D, V_W fed by I_W (V_D - V_T ln N_W)|
             |   |   |  saith_comp x2: TRIP = V_D < TAP, WTRIP = V_W < TAP               |
             |   +---+---------------------------------------------------------------------+
 CLK --------+-->  saith_seq (rtl/saith_seq.sv -> 36 sky130_fd_sc_hd cells, flow): clock gate,
 TFORCE -----+-->  EN synchroniser, 12-clock blanking; READY;
                   HYST = TFORCE | (READY & TRIP)     FLAG = !READY | TRIP | TFORCE
                   WHYST = TFORCE | (READY & WTRIP)   WARN = !READY | TRIP | TFORCE | WTRIP
```

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.95 V, one domain for the analog blocks and the logic |
| EN | in | 1 = on. Held low by the SoC while VDD ramps (there is no power-on reset), and raised only once VBG is valid |
| CLK | in | 1 MHz, counted only while EN is high |
| VBG | in | the 1.2 V bandgap voltage, a gate input |
| TFORCE | in | test: 1 forces the tripped state |
| FLAG | out | 1 = the PA must be off (hot, not ready or forced) |
| WARN | out | 1 = back the PA off; high whenever FLAG is, and from the WARN rise until the main release |
| READY | out | 1 once blanking has ended |

## The warning threshold

WARN's comparator watches a second pnp, matched to the sensing one and beside it, fed I_W = I_D /
N_W from more units of the same mirror. Its voltage V_W = V_D - V_T ln N_W lies below V_D by a
step that depends neither on the diode's saturation current nor on R, and it is compared with
the same TAP, so WARN sits a fixed 13.6 C below the trip at every corner. Its own hysteresis is
positive feedback: while WHYST is high one of I_W's four units is steered to VSS, N_W goes from
9/4 to 3 and V_W drops by V_T ln(4/3), about 9 mV, so WARN falls 4.6 C below where it rose. In
the tripped state TAP is the hot tap, WTRIP holds, and WARN stays high until the main release.

| threshold | state | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| TRIP rises | cool (HYST 0) | 114.81 C | 115.29 C | 114.43 C |
| WARN rises | cool (WHYST 0) | 101.17 C | 101.59 C | 100.83 C |
| WARN falls | cool (WHYST 1) | 96.55 C | 96.97 C | 96.23 C |
| TRIP and WARN fall | tripped (HYST 1) | 75.09 C | 75.59 C | 74.77 C |

## Layout

![the drawn macro](doc/saith_layout.png)

The macro, saith (layout/saith.tcl; picture by `make layout-png`), is 214.3 x 128.1 um, 27,452
um2, with no metal5. From the left: the buffer, the core (the divider array, then the pnp pair
and the two comparators, WARN's above the main one), the reference turned over the comparators,
and the sequencer as a column on the right edge, outside a substrate tap ring (VSS) round the
analog part. V_D and V_W run about 29 um each on metal3 between VSS shields and cross nothing
digital; TAP never leaves the core. VDD and VSS are metal4 stripes, 1.6 um wide, on the
sequencer's strap positions (27.14 um a net), from edge to edge but for the three over the
buffer's capacitor, which start at y = 91.6 um. The floorplan is drawn in the SAITH design notes.

| pin | side | metal | where (um, from the lower-left corner) |
|---|---|---|---|
| VDD | bottom and top edges | metal4 | 8 stripes: x = 17.42 (y from 91.6), 44.56, 71.70, 98.84, 125.98, 153.12, 180.26, 207.40 |
| VSS | bottom and top edges | metal4 | 8 stripes: x = 3.85 and 30.99 (y from 91.6), 58.13, 85.27, 112.41, 139.55, 166.69, 193.83 |
| EN | left | metal3 | y = 94.2 |
| VBG | left | metal3 | y = 95.4 |
| CLK | right | metal3 | y = 26.64 |
| FLAG | right | metal3 | y = 28.00 |
| WARN | right | metal3 | y = 29.36 |
| TFORCE | right | metal3 | y = 30.72 |
| READY | right | metal3 | y = 32.08 |

`make` writes build/layout/saith.gds and build/layout/saith.lef (CLASS BLOCK, `lef write -hide`:
each pin with its antenna areas, the rest as obstruction on metal1 to metal4). Drop the SoC's
supply vias onto the metal4 stripes; metal4 between them is obstructed, and metal5 is the SoC's
over the whole macro. Magic's antenna check on the macro finds no violation; EN carries the kit's
antenna diode.

![the drawn core](doc/saith_core_layout.png)

The core, saith_core (layout/saith_core.tcl), is 133.0 x 106.3 um. The divider's 100 identical
res_high_po_1p41 units (R_top 44, R_hyst 13, R_bot 43) form one 4 x 25 common-centroid array in
a ring of 62 dummies; the script prints each group's centroid offset (R_hyst 0.654 um, R_bot
0.198 um, R_top 0). Each comparator has its input pair in one row, D A B B A D, and its load
mirror as a cross-coupled common centroid with dummies. The two pnp_05v5 cells sit one above the
other. The reference (90 x 44 um) holds I_D's nine units and I_W's four in one interleaved
common-centroid array; the buffer (83 x 30 um) holds its input pair D A B B A A B B A D, the
27 x 27 um MIM Miller capacitor and the 54 um nulling resistor (layout/saith_frontend.tcl).

DRC (the kit's KLayout deck and Magic's full rules) finds no error in the macro or its three
analog cells, and LVS matches each (the macro 656 devices and 9 ports; saith_core 145 and 11, saith_bias 62 and 9, saith_buf 18 and 7). Every unit and finger is its own device, with no m=,
so each keeps its own mismatch draw. The sequencer is the flow's own layout (sky130hd, its own
grid of metal1 rails and metal4 straps, routing up to metal3): 36 cells in a 36.8 x 65.28 um
die, and its final gate netlist is the one that the benches simulate and LVS compares.

## Results

Every figure below is from CI's run of this tree (`bash .ci/run` on a clean clone, empty HOME,
8 cores; 13 min 46 s, make test 827 s): `signoff run` on signoff/saith.toml (kind models), signoff/saith_core.toml
and signoff/saith_macro.toml (kind analog), each SIGNOFF PASS. Every row is judged on extracted
layout. The whole-circuit benches (func, wake, supply) simulate the macro's extracted netlist;
the front-end benches (trip, pm, startup, line, model) simulate saith_afe built from the analog
blocks' extracted netlists; the kit inverters that load TRIP, WTRIP, FLAG, WARN and READY are
simulated from the kit's layout, extracted. "Before" is CI's run of the macro before WARN
(commit 1f49dfa). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high),
ff_hot (ff, 1.95 V, 140 C, res and cap low).

| row | limit | tt | ss_cold | ff_hot | before (tt / ss_cold / ff_hot) | bench |
|---|---|---|---|---|---|---|
| rise_trip | 105-125 C | 114.81 C | 115.29 C | 114.43 C | 114.83 / 115.29 / 114.45 | trip |
| core_rise_trip (saith_core) | 105-125 C | 114.81 C | 115.29 C | 114.43 C | 114.83 / 115.29 / 114.45 | trip |
| fall_release | 65-85 C | 75.09 C | 75.59 C | 74.77 C | 75.09 / 75.59 / 74.77 | trip |
| hysteresis | >= 25 C | 39.72 C | 39.70 C | 39.66 C | 39.74 / 39.70 / 39.68 | trip |
| trip_sigma_rise (30 samples, tt) | <= 2.5 C | 0.89 C | | | 0.98 | trip, mismatch |
| trip_sigma_fall (30 samples, tt) | <= 2.5 C | 0.91 C | | | 1.03 | trip, mismatch |
| warn_rise (own) | 95-105 C | 101.17 C | 101.59 C | 100.83 C | - | trip |
| warn_hysteresis, cool state (own) | >= 2 C | 4.62 C | 4.62 C | 4.60 C | - | trip |
| warn_separation, rise less WARN rise (own) | 10-20 C | 13.64 C | 13.70 C | 13.60 C | - | trip |
| warn_sigma_rise (30 samples, tt; own) | <= 2.5 C | 0.89 C | | | - | trip, mismatch |
| buffer_pm, worse HYST state | >= 55 deg | 84.9 deg | 98.2 deg | 69.3 deg | 84.1 / 97.1 / 69.0 | pm |
| idd_on (tt, 27 C) | <= 40 uA | 16.60 uA | | | 13.02 | supply, macro |
| idd_off (tt, 27 C) | <= 200 nA | 17.22 nA | | | 17.28 | supply, macro |
| wake (correct_us), worse of -40 and 140 C | <= 20 us | 14.50 us | 14.50 us | 14.50 us | 14.50 / 14.50 / 14.50 | wake, macro |
| macro_wake (saith_macro), worse of -40 and 140 C | <= 20 us | 14.50 us | 14.50 us | 14.50 us | 14.50 / 14.50 / 14.50 | wake, macro |
| va_min, VA's lowest from EN to READY, worse of -40 and 140 C (own) | >= -0.1 V | +1.3 mV | +1.7 mV | +1.4 mV | -0.34 / -0.36 / -0.31 V | wake, macro |
| function_tt, function (func.errors, 8 cases) | 0 | 0 | 0 | 0 | 0 / 0 / 0 (6 cases) | func, macro |
| startup (settle_us) | <= 5 us | 0.89 us | 1.45 us | 0.68 us | 0.78 / 1.29 / 0.60 | startup |
| rise_trip_tight (stretch) | 110-120 C | 114.81 C | 115.29 C | 114.43 C | 114.83 / 115.29 / 114.45 | trip |
| supply_shift (stretch) | <= 1 C | 0.36 C | 0.38 C | 0.38 C | 0.38 / 0.38 / 0.36 | line |
| model_agreement (model.trip_err_c) | <= 1.5 C | 0.015 C | 0.005 C | 0.015 C | 0.08 / 0.25 / 0.08 | model |
| model_warn_agreement (model.warn_err_c; own) | <= 1.5 C | 0.015 C | 0.005 C | 0.025 C | - | model |
| logic_bench (logic.failures, of 2586 checks) | 0 | 0 | | | 0 (of 1463) | logic |
| logic_reset (logic.reset_unknowns) | 0 | 0 | | | 0 | logic |
| flow_setup, flow_hold (worse of slow and fast) | >= 0 ns | 596.8 ns, 0.161 ns | | | 597.7, 0.161 | flow |
| flow_violations | 0 | 0 | | | 0 | flow |

Rows marked "own" are the project's, in signoff/saith.toml beside the locked ones, and gate CI
as they do.

Beside the rows, from the same run:
- **Buffer**: VA's lowest value at enable was -0.20 to -0.36 V before (MR-2 of the design
  review); the buffer now idles its Miller capacitor at 0 V (SAITH design notes, "Buffer",
  note 4), and VA is within 1 mV of its final value 1.20 / 1.92 / 0.82 us (tt / ss_cold / ff_hot), against 2.95 / 4.06 us at tt and ss_cold before after EN at -40 C.
- **Supply**: the enabled current grew by 3.58 uA with WARN (its comparator 3 uA, I_W and
  the steered unit 0.5 uA), under the 20 uA budget. The power-down current is the clock gate's
  clock pin (15.9 nA of it at tt, 27 C) and leakage (SAITH design notes, "Sequencer", note 4).
- **Model**: the model's trips against the transistors' (model less transistors) are within the fine
  sweep's 0.02 C step: rising 114.81 / 115.30 / 114.42 C against 114.81 / 115.29 / 114.43 C,
  WARN rising 101.16 / 101.59 / 100.81 C against 101.17 / 101.59 / 100.83 C, WARN falling
  96.56 / 96.97 / 96.21 C against 96.55 / 96.97 / 96.23 C. Each comparator's offset is now
  fitted at each of its own trips (it was one mean offset, up to 0.25 C off at ss_cold), and
  func's closed-loop cases on the model, keep and drop included, give no wrong flag.

Planted faults, each caught by signoff's faults check in the same run:

- fault 1, mirror_quarter (the diode mirror cut from nine units to two, in the reference's
  schematic and layout alike): rise_trip 89.89 to 90.61 C over the three corners;
- fault 2, rz_shorted (the nulling resistor shorted, in the buffer's schematic and layout
  alike): buffer_pm -0.2 to 41.2 deg over the corners and states;
- fault 3, unit_in_wrong_group (one divider unit contacted into R_bot instead of R_top), in
  signoff/saith_core.toml: LVS fails, R_top 516 um against 528, R_bot 528 against 516;
- fault 4, blanking_off_by_one (the blanking compare reads 13 for 12): logic_bench counts 15
  failures;
- fault 5, trip_hyst_swapped (the macro's TRIP and HYST straps exchanged), in
  signoff/saith_macro.toml: LVS fails, the layout's trip and hyst nets matching neither of the
  schematic's;
- fault 6, warn_switch_swapped (the gates of I_W's two steering switches exchanged, in the
  reference's schematic and layout alike, so the unit is switched into I_W while WARN is held):
  warn_hysteresis -4.62 to -4.60 C, WARN's fall above its rise at every corner.

Recorded case (review finding DR-8; `make wake-late`, bench wake_late_vbg, tt, 140 C, on the
extracted macro): with VBG arriving 18.5 us after EN, FLAG falls at READY and stays low for
4.76 us, until 19.25 us after EN (5.02 us before, with the old buffer). A missing VBG reads cool, hence the rule that EN rises only once VBG is valid.

## The ratio-set threshold

SAITH's threshold is a ratio: the comparator trips where V_D(T) = k VA, with VA the buffered
bandgap and k a count of identical res_high_po units, so the resistors' sheet spread cancels in
k. What is left is the diode: V_D = n V_T ln(I_D / I_S). The reference runs its ratio pair in
weak inversion, so I_D = n V_T ln(K) / R with R a res_high_po too, and I_D follows the poly sheet
as 1/R.

In this kit the diode's current cancels against the res corner only because the kit ties two
sheets together: its combined models give the pnp an I_S proportional to 197/sw_rdp, the p+
diffusion sheet, and its res corner moves sw_rdp together with res_high_po's sheet. In silicon
the two sheets are independent, and the cancellation is not to be counted on. With the poly
moved alone (the pnp held at its nominal by `sw_func_rdp = 1.0`) the rising trip moves by
-2.28 and +2.86 C about tt, inside the stretch window of 110 to 120 C (`make study-cross`,
tt_poly_low and tt_poly_high); with the kit's res corner it moves by -0.12 and +0.22 C (`make
study-res`). WARN is a step of V_T ln N_W below the same V_D, so it moves with the trip.

## Crossings

Beyond the three sign-off corners, the trip, pm, startup and wake benches ran at the crossings
that the specification's ranges allow (study/crossings.toml, `make study-cross`, not run by CI;
this tree), and the model bench at each (`make study-model`). Every row's limit is met at every crossing, WARN's own rows among them: WARN rises between
99.01 and 103.83 C (the poly alone at the ends), 13.48 to 13.84 C below the trip, and falls 4.56
to 4.66 C lower in the cool state. The least margins: the buffer's 68.9 deg at ff, 1.7 V, 140 C;
the start-up's 1.40 us at sf, 1.7 V, -40 C; every wake 14.50 us with the front end settled 12.6 us
or more before READY; VA never below 0 V at enable; the model within 0.045 C of the transistors'
trips and 0.025 C of WARN's. The full table is in
the SAITH design notes ("Crossing study").

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off command), xschem,
ngspice, Yosys, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with numpy, pytest and matplotlib, and the sky130A
kit under $PDK_ROOT (Verilator only for `make lint`). `signoff` judges what the project builds;
its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN would mean
that all that failed stands in signoff/pending.

The tests, which CI runs: everything built from source, pytest, then `signoff run` on each
configuration in signoff/, the three at once. `bash .ci/run` on a clean clone took 13 min 46 s, make test 827 s
for this tree.

    make test

| target | what |
|---|---|
| `make` | build only: xschem netlists into build/cells, the sequencer through the flow (build/flow, build/seq), the layouts, the macro's GDS, LEF and LVS netlist, the model |
| `make tt` | the main job: the whole macro at typical (trips, WARN, wake, closed loop), no mismatch |
| `make mismatch` | the trips' 30-sample mismatch run at typical |
| `make datasheet` | the datasheet's plots and the noise estimate (DATASHEET_JOBS ngspice runs at once, default 2) |
| `make layout-png` | the layout pictures in doc/ |
| `make study-cross`, `make study-model`, `make study-res` | the crossing study, the model at the crossings, the res-corner study |
| `make wake-late` | the recorded case of VBG arriving after READY at 140 C |
| `make thermal` | the long thermal record on the model |
| `make logic`, `make flow`, `make lint` | the sequencer's Icarus bench and reset test, its OpenROAD flow, its Verilator lint |

While designing, one bench at one corner: `signoff sim signoff/saith.toml BENCH --corner tt
--samples 0`.

## Layout of the tree

| where | what |
|---|---|
| cells/ | leaf cells, xschem: saith_bias, saith_buf, saith_sense, saith_div, saith_comp |
| spice/ | the levels above, hand-written SPICE: saith_core, saith_afe and saith |
| layout/ | Magic Tcl: saith.tcl (the macro), saith_core.tcl, saith_frontend.tcl (reference and buffer), draw.tcl (shared helpers); plot_layout.py (the pictures) |
| rtl/ | the sequencer (SystemVerilog); saith/seqnet.py writes the flow's gate netlist into SPICE |
| model/ | the Verilog-A model (saith.va) and the SystemVerilog views (saith_afe.sv, saith.sv) |
| flow/ | the sequencer through the kit's OpenROAD flow (its own power grid and pin sides) |
| benches/ | ngspice decks; macro.cir and func.cir for the whole macro; logic/ for the sequencer's Icarus benches |
| saith/ | Python: trip measurement, the func bench, the model's fit and bench, the netlist writer |
| tests/ | pytest; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the locked limits' copies, and pending |
| study/ | the res-corner and crossing studies |
| doc/ | the datasheet, the design notes, the design review (design_review.rst), the plots and layout pictures |

## Open items

signoff/pending holds one row: the VBG check and the shorter wake of the SAITH architecture,
section 12, which go beyond the specification and are not built. Every row of the three
configurations is met, and all six planted faults are caught. The datasheet's "Limitations"
lists what a user should know.
