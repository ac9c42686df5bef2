# SAITH: a thermal-shutdown hard macro on SKY130

SAITH guards the power-amplifier driver of a 2.4 GHz radio SoC. Its flag rises when the
die reaches 115 C and falls when it cools to 75 C, across process, from a 1.7 to 1.95 V
supply over -40 to 140 C. The threshold is a resistor ratio of the chip's bandgap voltage
compared with a pnp_05v5 diode voltage, not a current through an absolute resistor
(SAITH specification, sections 1 and 2). The macro has a wake-up sequencer that blanks
the comparator while the analog blocks settle, and a power-down mode that draws only
leakage with the flag held asserted.

SAITH is drawn as one hard macro, 211.6 x 126.4 um, with a LEF abstract: the reference, the
buffer and the core (sensor, divider with its hysteresis switch, comparator), each drawn in
Magic from the kit's own devices, and the sequencer as the kit's OpenROAD flow draws it,
placed and wired by one short Magic script. The whole-circuit benches simulate the macro's
extracted netlist, the sequencer's gates included; the front-end benches simulate the
analog blocks' extracted netlists. A Verilog-A model, fitted at each corner to the blocks'
transistor simulations, stands in for records too long for the transistors; the sequencer
has its own self-checking bench and reset test in Icarus. The datasheet is
doc/datasheet.md.

## Block diagram

```
                 +----------------- saith_afe (spice/saith_afe.spice) --------------+
 EN ---------+-->| saith_bias: weak-inversion beta multiplier, start-up            |
             |   |   I_BN ---------> saith_buf: NMOS 5T OTA -> PMOS CS, Cc + Rz    |
 VBG --------------------------------->  (+)            unity gain, VA = VBG       |
             |   |                          VA (VFB tied to VA here)               |
             |   |   +--------------- saith_core (spice/saith_core.spice) --------+
             |   |   |  saith_div: VA -44u- H -13u- TAP -43u- VSS (res_high_po)   |
             |   |   |             NMOS switch H-TAP, gate HYST (closed = hot)    |
             |   |   |  saith_sense: pnp_05v5, emitter V_D fed by I_D            |
             |   |   |  saith_comp: PMOS-input 2-stage, inverters; TRIP = V_D<TAP|
             |   +---+--------------------------------------------------------------+
 CLK --------+-->  saith_seq (rtl/saith_seq.sv -> 34 sky130_fd_sc_hd cells, flow): clock gate,
 TFORCE -----+-->  EN synchroniser, 12-clock blanking; READY; HYST = TFORCE | (READY & TRIP);
                   FLAG = !READY | TRIP | TFORCE
```

Pins: VDD, VSS; EN (1 = on; held low by the SoC while VDD ramps: there is no internal
power-on reset); CLK (1 MHz, counted only while EN is high); VBG (1.2 V bandgap, a gate
input; EN must rise only once VBG is valid); TFORCE (test: forces the tripped state);
FLAG (1 = the PA must be off); READY (1 once blanking has ended).

## Layout

![the drawn macro](doc/saith_layout.png)

The macro, saith (layout/saith.tcl; picture by `make layout-png`), is 211.6 x 126.4 um,
26,746 um2, with no metal5. From the left: the buffer, the core (the divider array, then
the pnp and the comparator along the bottom), the reference in the core's empty area over
the comparator, and the sequencer as a column on the right edge, outside a substrate tap
ring (VSS) round the analog part. The sequencer faces the comparator's output side, where
TRIP leaves it; V_D and TAP enter the comparator from its left, and the pnp sits in the
core's middle, about 70 um from the sequencer. TAP never leaves the core. The I_D wire,
which is V_D itself, runs 26 um on metal3 from the reference to the pnp, between VSS wires,
and crosses no digital net; VA, I_BN and I_BP never meet CLK, FLAG, READY or HYST. VDD and
VSS are metal4 stripes, 1.6 um wide, on the sequencer's strap positions (27.14 um a net),
from the bottom edge to the top but for the two over the buffer's MIM capacitor, which
start above it.

| pin | side | metal | where (um, from the lower-left corner) |
|---|---|---|---|
| VDD | bottom and top edges | metal4 | 8 stripes: x = 14.72 (y from 91.6), 41.86, 69.00, 96.14, 123.28, 150.42, 177.56, 204.70 |
| VSS | bottom and top edges | metal4 | 7 stripes: x = 28.29 (y from 91.6), 55.43, 82.57, 109.71, 136.85, 163.99, 191.13 |
| EN | left | metal3 | y = 94.2 |
| VBG | left | metal3 | y = 95.4 |
| FLAG | right | metal3 | y = 29.36 |
| TFORCE | right | metal3 | y = 30.72 |
| READY | right | metal3 | y = 32.08 |
| CLK | right | metal3 | y = 33.44 |

To place it: `make` writes build/layout/saith.gds and build/layout/saith.lef (CLASS BLOCK,
`lef write -hide`: each pin with its antenna areas, the rest as obstruction on metal1 to
metal3). Drop the SoC's supply vias onto the metal4 stripes; metal5 is the SoC's over the
whole macro. Metal4 between the stripes is not obstructed in the LEF (only over the
buffer's capacitor): keep the SoC's signals, clocks above all, off metal4 over the macro.
Magic's antenna check on the macro finds no violation; EN, whose metal3 runs about 340 um to
gates only, carries the kit's antenna diode.

The sequencer is the flow's own layout (flow/: sky130hd, its own power grid of metal1
rails and metal4 straps with pins on metal4, routing up to metal3, no metal5): 34 cells,
no port buffers and a clock tree of clkbuf_2, in a 36.8 x 65.28 um die whose pin sides face
the core and the macro's edge (flow/io.tcl). make runs the flow once, and its final gate
netlist is the one that the benches simulate and that LVS compares.

![the drawn core](doc/saith_core_layout.png)

The core, saith_core (layout/saith_core.tcl), is 133.0 x 106.3 um: the divider on the left,
the pnp and the comparator on the right.

- **Divider**: the 100 identical res_high_po_1p41 units (W 1.41, L 12 um; R_top 44,
  R_hyst 13, R_bot 43) in one 4 x 25 common-centroid array inside a ring of 62 dummies, at
  a 2.0 x 17.0 um pitch. The groups come from one table of letters in the script, and the
  wiring follows it. The script prints each group's centroid offset from the array's
  centre: R_top 0, R_hyst 0.654 um (0.038 of a row pitch), R_bot 0.198 um (0.012 of a
  row pitch), all 0 across. The hysteresis switch sits beside the tap.
- **Comparator**: the input pair in one row, D A B B A D (two 12/3 fingers a device, a
  dummy at each end); the load mirror as a cross-coupled common centroid of 2/12 fingers
  with dummies. V_D and TAP enter on their own metal2 runs from the left edge, away from
  TRIP, EN and the inverters on the right. TAP crosses HYST once, at right angles (metal3
  over metal2).
- **Sensor**: the kit's own pnp_05v5_W3p40L3p40 cell, base and collector on VSS.

The reference (78 x 44 um) and the buffer (83 x 30 um) are drawn each as a cell of its own
(layout/saith_frontend.tcl): the reference's PMOS mirror units in one interleaved array
and its ratio pair M2 x 8 around M1; the buffer's input pair D A B B A A B B A D, the
Miller capacitor (27 x 27 um MIM) and the nulling resistor (52 um of res_high_po_0p35)
beside the output device.

DRC (the kit's KLayout deck and Magic's full rules) finds no error in the macro or in any
of its three analog cells. LVS matches the macro (606 devices and 8 ports, in `signoff run
signoff/saith_macro.toml`) and each analog cell (saith_core 125 devices and 8 ports;
saith_bias 53 and 6; saith_buf 17 and 7, in `signoff run signoff/saith_core.toml`). Every
unit and finger is its own device in the extracted netlists, with no m=, so each keeps its
own mismatch draw.

## Results

Every figure below is from CI's run of this tree (`bash .ci/run` on a clean clone, empty HOME,
8 cores; 19 min 28 s): `signoff run` on signoff/saith.toml (configuration `saith`, kind models),
signoff/saith_core.toml (`saith_core`, kind analog) and signoff/saith_macro.toml
(`saith_macro`, kind analog), each SIGNOFF PASS. Every row is judged on extracted layout:
the whole-circuit benches (func, wake, supply) simulate the macro's extracted netlist (the
analog blocks, the top-level wiring and the sequencer's kit cells as drawn, capacitance
only); the front-end benches (trip, pm, startup, line, model) simulate saith_afe built from
the analog blocks' extracted netlists, since the top level adds tens of fF to nodes that
carry pF; the kit inverters that load TRIP, FLAG and READY are simulated from the kit's
layout, extracted. No row reads "on the schematic". "Before" is CI at 1af8853: the analog
blocks extracted each on its own, estimated wire loads between them (15 to 20 fF a net),
the sequencer as the project's own Yosys netlist of 24 cells from the kit's SPICE, and the
buffer's old nulling resistor. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res
and cap high), ff_hot (ff, 1.95 V, 140 C, res and cap low); temperature-swept benches set
their own temperatures.

| row | limit | tt | ss_cold | ff_hot | before (tt / ss_cold / ff_hot) | bench |
|---|---|---|---|---|---|---|
| rise_trip | 105-125 C | 114.83 C | 115.29 C | 114.45 C | 114.83 / 115.29 / 114.45 | trip |
| core_rise_trip (saith_core) | 105-125 C | 114.83 C | 115.29 C | 114.45 C | 114.83 / 115.29 / 114.45 | trip |
| fall_release | 65-85 C | 75.09 C | 75.59 C | 74.77 C | 75.09 / 75.59 / 74.77 | trip |
| hysteresis | >= 25 C | 39.74 C | 39.70 C | 39.68 C | 39.74 / 39.70 / 39.68 | trip |
| trip_sigma_rise (30 samples, tt) | <= 2.5 C | 0.98 C | | | 0.95 | trip, mismatch |
| trip_sigma_fall (30 samples, tt) | <= 2.5 C | 1.03 C | | | 0.99 | trip, mismatch |
| buffer_pm, worse HYST state | >= 55 deg | 84.1 deg | 97.1 deg | 69.0 deg | 73.8 / 87.6 / 57.7 | pm |
| idd_on (tt, 27 C) | <= 40 uA | 13.02 uA | | | 12.79 | supply, macro |
| idd_off (tt, 27 C) | <= 200 nA | 17.28 nA | | | 9.66 | supply, macro |
| wake (correct_us), worse of -40 and 140 C | <= 20 us | 14.50 us | 14.50 us | 14.50 us | 14.50 / 14.50 / 14.50 | wake, macro |
| macro_wake (saith_macro), worse of -40 and 140 C | <= 20 us | 14.50 us | 14.50 us | 14.50 us | - | wake, macro |
| function_tt, function (func.errors) | 0 | 0 | 0 | 0 | 0 / 0 / 0 | func, macro |
| startup (settle_us) | <= 5 us | 0.78 us | 1.29 us | 0.60 us | 0.79 / 1.28 / 0.61 | startup |
| rise_trip_tight (stretch) | 110-120 C | 114.83 C | 115.29 C | 114.45 C | 114.83 / 115.29 / 114.45 | trip |
| supply_shift (stretch) | <= 1 C | 0.38 C | 0.38 C | 0.36 C | 0.38 / 0.38 / 0.36 | line |
| model_agreement (model.trip_err_c) | <= 1.5 C | 0.08 C | 0.25 C | 0.08 C | 0.08 / 0.25 / 0.08 | model |
| logic_bench (logic.failures, of 1463 checks) | 0 | 0 | | | 0 | logic |
| logic_reset (logic.reset_unknowns) | 0 | 0 | | | 0 | logic |
| flow_setup, flow_hold (worse of slow and fast) | >= 0 ns | 597.7 ns, 0.161 ns | | | 596.9, 0.147 | flow |
| flow_violations | 0 | 0 | | | 0 | flow |

Beside the rows, from the same run:
- **Buffer**: phase margin in the other HYST state 88.2 / 100.1 / 74.1 deg, unity gain
  2.22 / 1.92 / 2.50 MHz (tt / ss_cold / ff_hot). The margin rose by 10 to 11 deg at every
  corner with the new nulling resistor (SAITH design notes, "Buffer", note 3); at ss_cold it
  reads above 90 deg because the left-half-plane zero lies below crossover there.
- **Wake**: READY comes 14.50 us after EN in every run, and the front end is settled 10.4 us
  or more before it (ss_cold, -40 C, the slowest: VA within 1 mV 4.06 us after EN, against
  3.92 us before).
- **Supply**: power-down current rose from 9.66 to 17.28 nA and the enabled current from
  12.79 to 13.02 uA with the macro drawn, whose sequencer is now the flow's netlist and whose
  top level adds wiring and EN's antenna diode; which of these accounts for it was not
  analysed. Both stay far inside their limits.
- **Mismatch**: the sigmas moved from 0.95 and 0.99 C to 0.98 and 1.03 C, while no trip at the
  corners moved. The cause was not analysed; the buffer's nulling resistor is a new device,
  so the fixed-seed draws may fall on the devices differently.
- **Trips**: no trip, release or model figure moved by 0.01 C with the macro drawn (the
  estimated loads were capacitors on nodes at DC). The sweeps step 0.02 C, so each trip reads
  to about +/-0.01 C.

The model's trips against the transistors' (model bench, model less transistors): rising
114.75 / 115.04 / 114.46 C against 114.83 / 115.29 / 114.45 C, falling 75.15 / 75.80 / 74.69 C
against 75.09 / 75.59 / 74.77 C; func's six closed-loop cases on the model, keep and drop
included, give no wrong flag at any corner. The flow's slacks are those of the fast corner for
hold (ff, -40 C, 1.95 V; 0.652 ns at the slow one) and of the slow one for setup (ss, -40 C,
1.60 V; 598.7 ns at the fast one).

Planted faults, each caught by signoff's faults check in the same run:
- fault 1, mirror_quarter (the diode mirror cut from nine units to two, in the reference's
  schematic and layout alike): rise_trip 90.21 / 90.61 / 89.91 C; on the model bench the
  model's rising trip follows, 90.09 C at tt (SAITH design notes, "Model");
- fault 2, rz_shorted (the nulling resistor shorted, in the buffer's schematic and layout
  alike): buffer_pm 19.4 / 37.0 / -0.8 deg (worse state);
- fault 3, unit_in_wrong_group (one divider unit contacted into R_bot instead of R_top), in
  signoff/saith_core.toml: LVS fails, R_top 516 um against 528, R_bot 528 against 516;
- fault 4, blanking_off_by_one (the blanking compare reads 13 for 12): logic_bench counts 14
  failures, READY a clock late at every wake;
- fault 5, trip_hyst_swapped (the macro's TRIP and HYST straps exchanged), in
  signoff/saith_macro.toml: LVS fails, the layout's trip and hyst nets matching neither of
  the schematic's.

Recorded case (review finding DR-8; `make wake-late`, bench wake_late_vbg, tt, 140 C, on
the extracted macro): with EN raised before the bandgap and VBG arriving 18.5 us after EN,
FLAG falls at READY (14.50 us) and stays low for 5.02 us, until 19.52 us
after EN (5.04 us before, with estimated loads). A missing VBG reads cool: FLAG is fail-safe
against EN low, not ready, a dead reference and TFORCE, not against a missing bandgap, hence
the rule that EN rises only once VBG is valid.

## The ratio-set threshold

SAITH's threshold is a ratio: the comparator trips where V_D(T) = k VA, with VA the
buffered bandgap and k a count of identical res_high_po units, so the resistors' sheet
spread cancels in k. What is left is the diode: V_D = n V_T ln(I_D / I_S). The reference
runs its ratio pair in weak inversion, so I_D = n V_T ln(K) / R with R a res_high_po too,
and I_D follows the poly sheet as 1/R.

In this kit the diode's current cancels against the res corner only because the kit ties
two sheets together: its combined models give the pnp an I_S proportional to 197/sw_rdp,
the p+ diffusion sheet, and its res corner moves sw_rdp together with res_high_po's sheet.
So I_D / I_S, and with it V_D, barely moves with the kit's res corner. In silicon the poly
and the p+ diffusion are independent sheets, and the cancellation is not to be counted on:
with the poly moved alone (the pnp held at its nominal by `sw_func_rdp = 1.0`) the rising
trip moves by -2.3 and +2.9 C (a strong-inversion reference, 1/R^2, would double the log
term's move). Both cases, on the drawn and extracted blocks, trip bench, typical transistors:

| resistor corner | rising trip | falling release | run |
|---|---|---|---|
| typical | 114.83 C | 75.09 C | `make study-res`, corner tt |
| kit's res corner low (poly and p+ diffusion together) | 114.71 C | 75.05 C | `make study-res`, tt_res_low |
| kit's res corner high (together) | 115.05 C | 75.27 C | `make study-res`, tt_res_high |
| poly alone low, pnp at nominal | 117.69 C | 77.77 C | `make study-cross`, tt_poly_low |
| poly alone high, pnp at nominal | 112.53 C | 72.95 C | `make study-cross`, tt_poly_high |

The poly-alone spread, 5.2 C, still lies inside the stretch window of 110 to 120 C; the
correlated one is 0.34 C.

## Crossings

Beyond the three sign-off corners, the trip, pm, startup and wake benches ran at the
crossings that the specification's ranges allow (study/crossings.toml, `make study-cross`,
not run by CI; this tree, the wake on the extracted macro): ss at 1.95 V, ss and ff at 1.7 V
and 140 C, ff at 1.95 V and -40 C, sf and fs at 1.7 V at both ends of the range, ss with res
low and ff with res high, and the poly alone. Every row's limit is met at every crossing.
The lowest margins: the buffer's 68.8 deg at ff, 1.7 V, 140 C (57.8 deg before the new
nulling resistor), the start-up's 1.23 us at sf, 1.7 V, -40 C, and the wake's 14.50 us
everywhere, the front end settled 10.4 us or more before READY. The rising trip lies between
113.87 and 115.67 C over the eleven process, supply and temperature crossings. The full
table is in the SAITH design notes ("Crossing study").

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off command), xschem,
ngspice, Yosys, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with numpy, pytest and matplotlib, and the
sky130A kit under $PDK_ROOT (Verilator only for `make lint`). `signoff` judges what the
project builds; its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN would mean that all that failed stands in signoff/pending.

The main job, the whole macro at typical without mismatch (trip, release and wake
figures, and the closed-loop function):

    make tt

The trip's 30-sample mismatch run at typical: `make mismatch`. The tests (what CI runs):
builds everything from source, runs pytest, then `signoff run` on each configuration in
signoff/, the three at once:

    make test

`bash .ci/run` on a clean clone, with an empty HOME, took 19 min 28 s on 8 cores for this
tree (make test 1168 s: the build, the flow's run included, about 2 min; then the three
configurations at once, about 17 min, the length of saith's run, whose benches took 907 s and
its faults 131 s). The time varies by about a tenth between runs on this machine: 18 min 42 s
and 21 min 7 s for the tree before the front-end decks took the KLU solver.

These install the Python packages they import (requirements.txt) first; `bash .ci/run` also installs make and patch where they
are missing. Other targets: `make` (build only: xschem netlists into build/cells, the
sequencer through the flow into build/flow and build/seq, the layouts, the macro's GDS and
LEF and its LVS netlist into build/layout and build/cells, the model into build/model),
`make layout-png` (the layout pictures), `make datasheet` (the datasheet's plots and the
noise estimate; DATASHEET_JOBS=5 runs five ngspice processes at once), `make thermal` (the
model's thermal record), `make logic`, `make flow`, `make lint`, `make study-res`, `make
study-cross`, `make wake-late`, `make clean`. While designing, one bench at one corner:
`signoff sim signoff/saith.toml BENCH --corner tt --samples 0`.

## Layout of the tree

| where | what |
|---|---|
| cells/ | leaf cells, xschem: saith_bias, saith_buf, saith_sense, saith_div, saith_comp |
| spice/ | the levels above, hand-written SPICE: saith_core, saith_afe and saith (make writes the LVS netlists of saith_core and saith from them) |
| layout/ | Magic Tcl: saith.tcl (the macro), saith_core.tcl (the core), saith_frontend.tcl (reference and buffer), draw.tcl (their shared drawing helpers); plot_layout.py (the pictures) |
| rtl/ | the sequencer (SystemVerilog); saith/seqnet.py writes the flow's gate netlist into SPICE |
| model/ | the Verilog-A model (saith.va), and the SystemVerilog behavioural view: the front end's real-number model (saith_afe.sv) and the macro (saith.sv) |
| flow/ | the sequencer through the kit's OpenROAD flow (run.sh, config.mk, pdn.tcl: its own power grid, io.tcl: its pin sides, constraint.sdc, timing.tcl); the flow's own `make lvs` fails as installed and is not run |
| benches/ | ngspice decks: trip, wake, supply, pm, startup, line, wake_late_vbg, noise, thermal (the model); macro.cir and func.cir for the whole macro; model_*.sp for the model bench; logic/ for the sequencer's Icarus benches |
| saith/ | Python: trip measurement (trip.py), the func bench (func.py), the model's fit (fit.py) and bench (model.py), the netlist writer (seqnet.py) |
| tests/ | pytest; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| signoff/ | the sign-off configurations (saith: every row of the specification; saith_core: the drawn core; saith_macro: the drawn macro), the locked limits' copies, and pending |
| study/ | the res-corner and crossing studies (not sign-off configurations) |
| doc/ | the datasheet, design notes (each design failure, its cause and fix), the review table, the plots (generated by plot_datasheet.py) and the layout pictures |

## Open items

signoff/pending holds no row: every row of the three configurations is met, and all five
planted faults are caught. Not built yet: the warning threshold of the SAITH architecture
(section 11; later work in the SAITH specification, section 9), with its rows, fault 6 and
review finding DR-15, which is open until it is. The datasheet's "Limitations" lists what a
user should know (the hot power-down leakage; VA's dip below ground at enable; metal4 over
the macro left open in the LEF).
