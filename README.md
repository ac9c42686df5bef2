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
sequencer runs as the kit's standard cells from their SPICE netlists. The model, the
logic's own bench and its flow are not written yet (see "Open items").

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
| buffer_pm, worse HYST state | >= 55 deg | 77.7 deg | 90.5 deg | 62.5 deg | 80.5 / 92.9 / 66.0 | pm |
| idd_on (tt, 27 C) | <= 40 uA | 12.79 uA | | | 12.79 | supply |
| idd_off (tt, 27 C) | <= 200 nA | 9.66 nA | | | 9.59 | supply |
| wake (correct_us), worse of -40 and 140 C | <= 20 us | 14.50 us | 14.50 us | 14.50 us | 14.50 / 14.50 / 14.50 | wake |
| function_tt, function (func.errors) | 0 | 0 | 0 | 0 | 0 / 0 / 0 | func |
| startup (settle_us) | <= 5 us | 0.79 us | 1.28 us | 0.61 us | 0.62 / 1.01 / 0.48 | startup |
| rise_trip_tight (stretch) | 110-120 C | 114.83 C | 115.29 C | 114.45 C | 114.79 / 115.25 / 114.42 | trip |
| supply_shift (stretch) | <= 1 C | 0.38 C | 0.38 C | 0.36 C | 0.37 / 0.37 / 0.37 | line |
| model agreement, logic bench, reset test, flow | | | | | | not built |

Beside the rows, from the same run: buffer phase margin in the other HYST state 81.6 /
93.4 / 67.7 deg, unity gain 2.00 / 1.70 / 2.31 MHz (tt / ss_cold / ff_hot); the front end
is settled 10.6 us or more before READY in every wake run (ss_cold, -40 C, the slowest,
where VA is within 1 mV 3.92 us after EN); READY comes 14.50 us after EN. The mismatch
sigma fell from 1.27 to 0.95 C with the layout; the extracted netlists hold the pairs as
separate fingers, each with its own draw, and the change was not analysed further. The
trip sweeps step 0.02 C, so each trip reads to about +/-0.01 C.

Planted faults, each caught by signoff's faults check in the same runs: rz_shorted (the
nulling resistor shorted, in the buffer's schematic and layout alike) takes buffer_pm to
21.7 deg at tt (39.2 at ss_cold, -1.3 at ff_hot); unit_in_wrong_group (one divider unit
contacted into R_bot instead of R_top) fails LVS: R_top 516 um against 528, R_bot 528
against 516.

Recorded case (review finding DR-8; `make wake-late`, bench wake_late_vbg, tt, 140 C, on
the first cut's schematic): with EN raised before the bandgap and VBG arriving 18.5 us
after EN, FLAG falls at READY (14.5 us) and stays low for 4.96 us, until 19.45 us after
EN. A missing VBG reads cool: FLAG is fail-safe against EN low, not ready, a dead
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
62.5 deg at ff, 1.7 V, 140 C and the start-up's 1.24 us at sf, 1.7 V, -40 C. The full
table, on the schematics and on the extracted blocks, is in the SAITH design notes
("Crossing study").

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off command), xschem,
ngspice, Yosys, Magic, Netgen, KLayout, Python 3 with numpy and pytest, and the sky130A
kit under $PDK_ROOT. `signoff` judges what the project builds; its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed
stands in signoff/pending, as it does now for signoff/saith.toml.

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
netlist into build/seq), `make layout-png` (the layout's picture), `make study-res`,
`make study-cross`, `make wake-late`, `make clean`. While designing, one bench at one
corner: `signoff sim signoff/saith.toml BENCH --corner tt --samples 0`.

## Layout of the tree

| where | what |
|---|---|
| cells/ | leaf cells, xschem: saith_bias, saith_buf, saith_sense, saith_div, saith_comp |
| spice/ | the levels above, hand-written SPICE: saith_core (drawn), saith_afe and saith (with estimated wire loads) |
| layout/ | Magic Tcl: saith_core.tcl (the core), saith_frontend.tcl (reference and buffer), draw.tcl (their shared drawing helpers); plot_layout.py (the picture) |
| rtl/, syn/ | the sequencer (SystemVerilog) and its Yosys script; saith/seqnet.py writes its SPICE |
| benches/ | ngspice decks: trip, wake, supply, pm, startup, line, wake_late_vbg; func.cir for the func bench |
| saith/ | Python: trip measurement (trip.py), the func bench (func.py), the netlist writer (seqnet.py) |
| tests/ | pytest; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| signoff/ | the sign-off configurations (saith: the whole macro; saith_core: the drawn core), the locked limits' copies, and pending |
| study/ | the res-corner and crossing studies (not sign-off configurations) |
| docs/ | design notes (each design failure, its cause and fix), the review table, the layout's picture |

## Open items

signoff/pending lists every row and part not met or built yet, and CI prints it: the
Verilog-A model and its agreement row, the sequencer's self-checking bench, reset test and
flow, planted faults 1 and 4, and the datasheet. The blocks are drawn one by one; the
macro's own layout (the blocks placed and wired together, which drops the estimated wire
loads of saith_afe and saith) is not drawn. The review findings that stay open are in the
SAITH review table (docs).
