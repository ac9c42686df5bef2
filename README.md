# SAITH: a thermal-shutdown hard macro on SKY130

SAITH guards the power-amplifier driver of a 2.4 GHz radio SoC. Its flag rises when the
die reaches 115 C and falls when it cools to 75 C, across process, from a 1.7 to 1.95 V
supply over -40 to 140 C. The threshold is a resistor ratio of the chip's bandgap voltage
compared with a pnp_05v5 diode voltage, not a current through an absolute resistor
(SAITH specification, sections 1 and 2). The macro has a wake-up sequencer that blanks
the comparator while the analog blocks settle, and a power-down mode that draws only
leakage with the flag held asserted.

The analog blocks are drawn in Magic from the kit's own devices: the core (sensor,
divider with its hysteresis switch, comparator) as one layout, and the reference and the
buffer each as its own cell. Every bench simulates their extracted netlists; the
estimated wire loads between the blocks stay until the blocks are placed together. The
sequencer runs as the kit's standard cells from their SPICE netlists. A Verilog-A model,
fitted at each corner to the blocks' transistor simulations, stands in for records too long
for the transistors; the sequencer has its own self-checking bench and reset test in Icarus,
and goes through the kit's OpenROAD flow. The datasheet is docs/datasheet.md.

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
 CLK --------+-->  saith_seq (rtl/saith_seq.sv -> 24 sky130_fd_sc_hd cells): clock gate,
 TFORCE -----+-->  EN synchroniser, 12-clock blanking; READY; HYST = TFORCE | (READY & TRIP);
                   FLAG = !READY | TRIP | TFORCE
```

Pins: VDD, VSS; EN (1 = on; held low by the SoC while VDD ramps: there is no internal
power-on reset); CLK (1 MHz, counted only while EN is high); VBG (1.2 V bandgap, a gate
input; EN must rise only once VBG is valid); TFORCE (test: forces the tripped state);
FLAG (1 = the PA must be off); READY (1 once blanking has ended).

## Layout

![the drawn core](docs/saith_core_layout.png)

The core, saith_core (layout/saith_core.tcl; picture by `make layout-png`), is 133.0 x
106.3 um: the divider on the left, the pnp and the comparator on the right.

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
Miller capacitor (27 x 27 um MIM) and the nulling resistor beside the output device.

DRC (the kit's KLayout deck and Magic's full rules) finds no error in any of the three,
and LVS matches each (saith_core: 125 devices and 8 ports; saith_bias 53 and 6; saith_buf
17 and 7), in `signoff run signoff/saith_core.toml`. Every unit and finger is its own
device in the extracted netlists, with no m=, so each keeps its own mismatch draw.

## Results

Every figure below is from one `signoff run` of each configuration on this tree:
signoff/saith.toml (configuration `saith`, kind models) and signoff/saith_core.toml
(`saith_core`, kind analog). The three analog blocks are simulated as extracted from
their layouts (capacitance only); the sequencer and the gates that load TRIP, FLAG and
READY are the kit's standard cells from its SPICE netlists, which is why signoff marks the
rows of benches that hold them "schematic". Beside each, the first cut's figure on the
schematic (CI at commit 4fe8c84). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C,
res and cap high), ff_hot (ff, 1.95 V, 140 C, res and cap low); temperature-swept benches
set their own temperatures.

| row | limit | tt | ss_cold | ff_hot | first cut, schematic (tt / ss_cold / ff_hot) | bench |
|---|---|---|---|---|---|---|
| rise_trip | 105-125 C | 114.83 C | 115.29 C | 114.45 C | 114.79 / 115.25 / 114.42 | trip |
| core_rise_trip (saith_core) | 105-125 C | 114.83 C | 115.29 C | 114.45 C | - | trip |
| fall_release | 65-85 C | 75.09 C | 75.59 C | 74.77 C | 75.09 / 75.56 / 74.78 | trip |
| hysteresis | >= 25 C | 39.74 C | 39.70 C | 39.68 C | 39.70 / 39.69 / 39.64 | trip |
| trip_sigma_rise (30 samples, tt) | <= 2.5 C | 0.95 C | | | 1.27 | trip, mismatch |
| trip_sigma_fall (30 samples, tt) | <= 2.5 C | 0.99 C | | | 1.34 | trip, mismatch |
| buffer_pm, worse HYST state | >= 55 deg | 73.8 deg | 87.6 deg | 57.7 deg | 80.5 / 92.9 / 66.0 (voltage injection alone) | pm |
| idd_on (tt, 27 C) | <= 40 uA | 12.79 uA | | | 12.79 | supply |
| idd_off (tt, 27 C) | <= 200 nA | 9.66 nA | | | 9.59 | supply |
| wake (correct_us), worse of -40 and 140 C | <= 20 us | 14.50 us | 14.50 us | 14.50 us | 14.50 / 14.50 / 14.50 | wake |
| function_tt, function (func.errors) | 0 | 0 | 0 | 0 | 0 / 0 / 0 | func |
| startup (settle_us) | <= 5 us | 0.79 us | 1.28 us | 0.61 us | 0.62 / 1.01 / 0.48 | startup |
| rise_trip_tight (stretch) | 110-120 C | 114.83 C | 115.29 C | 114.45 C | 114.79 / 115.25 / 114.42 | trip |
| supply_shift (stretch) | <= 1 C | 0.38 C | 0.38 C | 0.36 C | 0.37 / 0.37 / 0.37 | line |
| model_agreement (model.trip_err_c) | <= 1.5 C | 0.08 C | 0.25 C | 0.08 C | - | model |
| logic_bench (logic.failures, of 1463 checks) | 0 | 0 | | | - | logic |
| logic_reset (logic.reset_unknowns) | 0 | 0 | | | - | logic |
| flow_setup, flow_hold (worse of slow and fast) | >= 0 ns | 596.9 ns, 0.147 ns | | | - | flow |
| flow_violations | 0 | 0 | | | - | flow |

Beside the rows, from the same run: buffer phase margin in the other HYST state 78.0 /
90.7 / 63.1 deg, unity gain 2.10 / 1.77 / 2.45 MHz (tt / ss_cold / ff_hot; the pm bench breaks
the loop by Middlebrook's two injections, where the first cut's used a voltage injection alone,
which read the margin up to 5 deg high: SAITH design notes, "Benches"); the front end
is settled 10.6 us or more before READY in every wake run (ss_cold, -40 C, the slowest,
where VA is within 1 mV 3.92 us after EN); READY comes 14.50 us after EN. The mismatch
sigma fell from 1.27 to 0.95 C with the layout; the extracted netlists hold the pairs as
separate fingers, each with its own draw, and the change was not analysed further. The
trip sweeps step 0.02 C, so each trip reads to about +/-0.01 C.

The model's trips against the transistors' (model bench, model less transistors): rising
114.75 / 115.04 / 114.46 C against 114.83 / 115.29 / 114.45 C, falling 75.15 / 75.80 / 74.69 C
against 75.09 / 75.59 / 74.77 C; func's six closed-loop cases on the model, keep and drop
included, give no wrong flag at any corner. The flow's slacks are those of the fast corner for
hold (ff, -40 C, 1.95 V; 0.616 ns at the slow one) and of the slow one for setup (ss, -40 C,
1.60 V; 598.4 ns at the fast one).

Planted faults, each caught by signoff's faults check in the same runs:
- fault 1, mirror_quarter (the diode mirror cut from nine units to two, in the reference's
  schematic and layout alike): rise_trip 90.21 / 90.61 / 89.91 C; on the model bench the
  model's rising trip follows, 90.09 C at tt (SAITH design notes, "Model");
- fault 2, rz_shorted (the nulling resistor shorted, in the buffer's schematic and layout
  alike): buffer_pm 19.0 / 36.6 / -1.0 deg;
- fault 3, unit_in_wrong_group (one divider unit contacted into R_bot instead of R_top), in
  signoff/saith_core.toml: LVS fails, R_top 516 um against 528, R_bot 528 against 516;
- fault 4, blanking_off_by_one (the blanking compare reads 13 for 12): logic_bench counts 14
  failures, READY a clock late at every wake.

Recorded case (review finding DR-8; `make wake-late`, bench wake_late_vbg, tt, 140 C, on
the extracted blocks): with EN raised before the bandgap and VBG arriving 18.5 us after EN,
FLAG falls at READY (14.50 us) and stays low for 5.04 us, until 19.54 us after EN (4.96 us
on the first cut's schematic). A missing VBG reads cool: FLAG is fail-safe against EN low, not ready, a dead
reference and TFORCE, not against a missing bandgap, hence the rule that EN rises only
once VBG is valid.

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

Beyond the three sign-off corners, the trip, pm, startup and wake benches ran once at the
crossings that the specification's ranges allow (study/crossings.toml, `make study-cross`,
not run by CI): ss at 1.95 V, ss and ff at 1.7 V and 140 C, ff at 1.95 V and -40 C, sf and
fs at 1.7 V at both ends of the range, ss with res low and ff with res high, and the poly
alone. Every row's limit is met at every crossing; the lowest margins are the buffer's
57.8 deg at ff, 1.7 V, 140 C (pm rerun at every crossing with the Middlebrook bench:
`signoff sim study/crossings.toml pm`; 62.5 deg with the voltage injection alone) and the
start-up's 1.24 us at sf, 1.7 V, -40 C (`make study-cross`). The full
table, on the schematics and on the extracted blocks, is in the SAITH design notes
("Crossing study").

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
signoff/:

    make test

These install the Python packages they import (requirements.txt) first. `bash .ci/run`
also installs make and patch where they are missing. Other targets: `make` (build only:
xschem netlists into build/cells, the layouts into build/layout, the sequencer's gate
netlist into build/seq, the model into build/model), `make layout-png` (the layout's
picture), `make datasheet` (the datasheet's plots and the noise estimate, about 22 min),
`make thermal` (the model's thermal record), `make logic`, `make flow`, `make lint`,
`make study-res`, `make study-cross`, `make wake-late`, `make clean`. While designing, one bench at one
corner: `signoff sim signoff/saith.toml BENCH --corner tt --samples 0`.

## Layout of the tree

| where | what |
|---|---|
| cells/ | leaf cells, xschem: saith_bias, saith_buf, saith_sense, saith_div, saith_comp |
| spice/ | the levels above, hand-written SPICE: saith_core (drawn), saith_afe and saith (with estimated wire loads) |
| layout/ | Magic Tcl: saith_core.tcl (the core), saith_frontend.tcl (reference and buffer), draw.tcl (their shared drawing helpers); plot_layout.py (the picture) |
| rtl/, syn/ | the sequencer (SystemVerilog) and its Yosys script; saith/seqnet.py writes its SPICE |
| model/ | the Verilog-A model (saith.va), and the SystemVerilog behavioural view: the front end's real-number model (saith_afe.sv) and the macro (saith.sv) |
| flow/ | the sequencer through the kit's OpenROAD flow (run.sh, config.mk, constraint.sdc, timing.tcl); the flow's own `make lvs` fails as installed and is not run |
| benches/ | ngspice decks: trip, wake, supply, pm, startup, line, wake_late_vbg, noise, thermal (the model); func.cir for the func bench; model_*.sp for the model bench; logic/ for the sequencer's Icarus benches |
| saith/ | Python: trip measurement (trip.py), the func bench (func.py), the model's fit (fit.py) and bench (model.py), the netlist writer (seqnet.py) |
| tests/ | pytest; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| signoff/ | the sign-off configurations (saith: the whole macro; saith_core: the drawn core), the locked limits' copies, and pending |
| study/ | the res-corner and crossing studies (not sign-off configurations) |
| docs/ | the datasheet, design notes (each design failure, its cause and fix), the review table, the plots (generated by plot_datasheet.py) and the layout's picture |

## Open items

signoff/pending is empty: every row of both configurations is met, and all four planted
faults are caught. The macro's own layout (the blocks placed and wired together, which would
drop the estimated wire loads of saith_afe and saith) is not drawn; the specification asks
for the core drawn, and it is. The datasheet's "Limitations" lists what a user should know
(the buffer's 57.7 deg at ff_hot, under the design's own 60 deg target; the hot power-down
leakage; VA's dip below ground at enable).
