# SAITH datasheet: thermal-shutdown macro, SKY130

SAITH tells the power-amplifier driver of a 2.4 GHz radio SoC when the die is too hot. Its flag
rises when the die reaches 115 C and falls when it cools to 75 C. A warning output rises about
13.6 C earlier, near 101 C, so that the SoC can reduce PA power gradually before the shutdown.
The thresholds are set by a resistor ratio, which compares the chip's bandgap voltage with a pnp
diode voltage, not by a current through an absolute resistor. A wake-up sequencer on the SoC's
1 MHz clock blanks both outputs while the analog blocks settle. With enable low the macro draws
only leakage and holds FLAG and WARN asserted.

## Where the figures come from

Every figure names its run and corner, and whether it comes from the **extracted** layout, the
**schematic**, or the **model**. SAITH is drawn as one macro: the whole-circuit benches simulate
its extracted netlist (the reference, the buffer and the core as drawn in Magic, the top-level
wiring, and the sequencer's kit cells as the OpenROAD flow drew them, capacitance only). The
front-end benches (trip, pm, start-up, line, noise, the model's block records) simulate the
analog blocks' extracted netlists without the top level, which adds tens of fF to nodes that
carry pF. The kit gates that load TRIP, WTRIP, FLAG, WARN and READY are simulated from the kit's
own layout, extracted.

| run | what | how |
|---|---|---|
| S | `signoff run` on signoff/saith.toml, signoff/saith_core.toml and signoff/saith_macro.toml, in CI's run of this tree (`bash .ci/run` on a clean clone) | every row at its corners |
| D | `make datasheet` (the `signoff sim` runs listed in doc/plot_datasheet.py, into build/datasheet) | the plots below, and the noise estimate |
| X | `make study-cross`, `make study-model`, `make study-res` (SAITH design notes, "Crossing study") | crossings of process, supply and temperature |
| W | `make wake-late` (bench wake_late_vbg, tt, 140 C) | VBG arriving after READY |
| T | `make thermal` (benches/thermal.sp, on the model) | the PA cycling the die |

Corners: tt (1.8 V, 27 C); ss_cold (ss, 1.7 V, -40 C, res and cap high); ff_hot (ff, 1.95 V,
140 C, res and cap low). The trip benches sweep temperature over -40 to 140 C at each corner's
process and supply.

## Pins

Side and metal from the LEF (build/layout/saith.lef); positions in um from the macro's
lower-left corner.

| pin | direction | side, metal | function |
|---|---|---|---|
| VDD, VSS | supply | metal4 stripes, bottom edge to top (8 each) | 1.7 to 1.95 V; one domain for the analog blocks and the logic |
| EN | in | left, metal3, y = 94.2 | 1 = on. Hold it low while VDD ramps (there is no power-on reset), and raise it only once VBG is valid |
| VBG | in | left, metal3, y = 95.4 | the SoC's 1.2 V bandgap voltage; a MOS gate, no DC load |
| CLK | in | right, metal3, y = 26.64 | 1 MHz from the SoC; counted only while EN is high (clock-gated inside) |
| FLAG | out | right, metal3, y = 28.00 | 1 = the PA must be off: over temperature, not ready, or forced |
| WARN | out | right, metal3, y = 29.36 | 1 = reduce PA power: over the warning threshold, or whenever FLAG is high |
| TFORCE | in | right, metal3, y = 30.72 | test: 1 forces the tripped state (FLAG and WARN high); hold it at 0 in use |
| READY | out | right, metal3, y = 32.08 | 1 once blanking has ended, 14 to 15 us after EN |

FLAG, WARN and READY come straight from the sequencer's kit gates (sky130_fd_sc_hd gates of
size 1 and a flop), with no output buffer: buffer them in the SoC where they drive far.

## Modes

| mode | EN | READY | FLAG | WARN | what runs |
|---|---|---|---|---|---|
| off | 0 | 0 | 1 | 1 | nothing biased; every analog node clamped to a rail; the clock gated |
| waking | 1 | 0 | 1 | 1 | analog blocks settling against the cool thresholds; the blanking counter runs |
| cool | 1 | 1 | 0 | 0 | both comparators against the cool tap: FLAG rises at 115 C, WARN at 101 C |
| warning | 1 | 1 | 0 | 1 | above the WARN rise: one I_W unit steered out, so WARN holds until 96.6 C |
| tripped | 1 | 1 | 1 | 1 | the hysteresis switch closed: both comparators against the hot tap; FLAG and WARN fall together at 75 C |
| forced | any | any | 1 | 1 | TFORCE high; on release the macro keeps the tripped state above 75 C and drops it below |

- FLAG = !READY | TRIP | TFORCE and WARN = !READY | TRIP | TFORCE | WTRIP, so WARN is high
  whenever FLAG is. Both follow the comparators through gates only, so once READY is high a
  stopped clock never holds either low.
- Waking is always against the cool thresholds. A die between 75 and 115 C therefore wakes
  cool, and EN low discards the tripped state. If the SoC cycles EN on a die at 100 C, the PA is
  allowed back on, with WARN low until 101 C and FLAG low until 115 C.
- FLAG and WARN are fail-safe against EN low, the not-ready state, a dead reference (no diode
  current reads hot) and TFORCE. They are **not** fail-safe against a missing or late VBG: a low
  tap reads cool. See "VBG before EN".

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.7 | 1.8 | 1.95 | V |
| VDD moves within its range | steps of at most 50 mV with edges of 10 ns or slower, or across the whole range with edges of 1 us or slower | | | |
| die temperature | -40 | | 140 | C |
| CLK frequency | | 1 | | MHz |
| VBG (valid before EN rises) | | 1.2 | | V |
| VBG source impedance (as benched) | | 20 | | kohm |

The limits on VDD's movement come from supply-step transients of the whole extracted macro at
tt, ss_cold and ff_hot, with VDD moved 2.5 us after READY. No bench of the project repeats them,
because none moves VDD once the macro is ready (see "Limitations").

## Electrical characteristics

Figures at tt / ss_cold / ff_hot unless a single corner is named. Rows marked "own" are the
project's, beside the specification's.

| parameter | condition | figure | limit | source | run |
|---|---|---|---|---|---|
| rising trip | hysteresis forced cold | 114.81 / 115.29 / 114.43 C | 105 to 125 C | extracted | S |
| falling release | hysteresis forced hot | 75.09 / 75.59 / 74.77 C | 65 to 85 C | extracted | S |
| hysteresis | rise less fall | 39.72 / 39.70 / 39.66 C | at least 25 C | extracted | S |
| WARN rising (own) | cool state, WHYST low | 101.17 / 101.59 / 100.83 C | 95 to 105 C | extracted | S |
| WARN falling | cool state, WHYST high | 96.55 / 96.97 / 96.23 C | | extracted | S |
| WARN hysteresis (own) | cool state | 4.62 / 4.62 / 4.60 C | at least 2 C | extracted | S |
| rising trip less WARN rising (own) | | 13.64 / 13.70 / 13.60 C | 10 to 20 C | extracted | S |
| rising trip over the crossings | 11 process, supply and temperature crossings | 113.87 to 115.67 C | 105 to 125 C | extracted | X |
| WARN rising over the crossings | the same 11 crossings | 100.21 to 101.95 C | 95 to 105 C | extracted | X |
| rising trip, poly sheet alone low / high | tt, pnp held at nominal | 117.67 / 112.53 C | | extracted | X |
| WARN rising, poly sheet alone low / high | tt, pnp held at nominal | 103.83 / 99.01 C | | extracted | X |
| rising trip shift, 1.7 to 1.95 V | static | 0.36 / 0.38 / 0.38 C | stretch: at most 1 C | extracted | S |
| rising trip sigma, mismatch | tt, 30 fixed-seed samples | 0.89 C (mean 114.80 C) | at most 2.5 C | extracted | S, D |
| falling release sigma, mismatch | tt, 30 samples | 0.91 C (mean 75.08 C) | at most 2.5 C | extracted | S, D |
| WARN rising sigma, mismatch (own) | tt, 30 samples | 0.89 C (mean 101.11 C) | at most 2.5 C | extracted | S, D |
| WARN falling sigma, mismatch | tt, 30 samples | 0.84 C (mean 96.50 C) | | extracted | D |
| rising trip less WARN rising over mismatch | tt, 30 samples | 11.08 to 16.00 C (sigma 1.2 C) | | extracted | D |
| trip noise | tt, at the rising trip | 0.023 C rms (estimate from .noise) | | extracted | D |
| enabled supply current | tt, 27 C, clock running, after READY | 16.60 uA | at most 40 uA | extracted | S |
| power-down supply current | tt, 27 C, EN low, clock running | 17.22 nA | at most 200 nA | extracted | S |
| power-down supply current | tt / ff, 140 C | 172 / 949 nA | | extracted | D |
| EN to READY, FLAG and WARN correct to the end | -40 and 140 C, the whole macro extracted | 14.50 / 14.50 / 14.50 us | at most 20 us | extracted | S |
| VA's lowest value from EN to READY (own) | -40 and 140 C, the whole macro extracted | +1.3 / +1.7 / +1.4 mV | at least -0.1 V | extracted | S |
| reference start-up | from EN and from a slow VDD ramp, the later | 0.89 / 1.45 / 0.68 us | at most 5 us | extracted | S |
| buffer phase margin | worse hysteresis state | 84.9 / 98.2 / 69.3 deg | at least 55 deg | extracted | S |
| closed-loop function | either side of each trip and of the WARN rise, at -40 and 140 C, TFORCE keep and drop, EN cycled | 0 / 0 / 0 wrong flags | 0 | extracted | S |
| model's trip against the transistors | worse of rise and fall | 0.015 / 0.005 / 0.015 C | at most 1.5 C | model | S |
| model's WARN against the transistors (own) | worse of rise and cool-state fall | 0.015 / 0.005 / 0.025 C | at most 1.5 C | model | S |
| sequencer bench | Icarus, around the front end's model | 0 failures of 2586 checks | 0 | model and RTL | S |
| sequencer reset test | from unknown inputs and state | 0 unknown outputs | 0 | RTL | S |
| sequencer setup / hold slack | OpenROAD flow, sky130hd, slow and fast, 5% derate, 1 MHz | 596.8 / 0.161 ns | at least 0 | flow | S |
| sequencer routing | detailed-route violations | 0 | 0 | flow | S |

Areas: the macro is 214.3 x 128.1 um, 27,452 um2 (run S's LEF check), with the core (two
sensors, the divider with its switch, two comparators) 133.0 x 106.3 um, the reference 90 x 44
um, the buffer 83 x 30 um and the sequencer's die 36.8 x 65.28 um inside it. The sequencer is
36 kit cells, routed by the flow. DRC (the kit's KLayout deck and Magic's full rules) finds
no error in the macro or its three analog cells, and LVS matches each (run S).

## Curves

The plots are generated by doc/plot_datasheet.py from the runs of `make datasheet` (run D);
each names its command and corner in its caption.

![The four thresholds](thresholds.png)

TRIP and WARN's comparator against temperature in each forced state at the three corners, on one
axis (extracted, run D). From the bottom: WARN falls near 96.6 C and rises near 101.2 C in the
cool state, TRIP rises near 114.8 C, and once tripped both fall near 75.1 C.

![TRIP against temperature](trip_vs_temp.png)

TRIP against temperature in both hysteresis states at the three corners (extracted, run D).

![Trips over mismatch](trip_mismatch.png)

The rising and falling trips of the 30 fixed-seed mismatch samples at tt (extracted, run D).

![Wake](wake.png)

The wake at -40 and 140 C, tt (EN, VA, READY, FLAG, TRIP and WARN; the whole macro extracted,
run D). TRIP toggles while the front end settles; READY blanks it, and FLAG and WARN stay high
until READY.

![Buffer loop gain](buffer_loop_gain.png)

The buffer's loop gain and phase at ff_hot, its worst corner (extracted, run D).

![Power-down current](idd_off_vs_temp.png)

Power-down current against temperature at tt and ff (the whole macro extracted, run D):

| corner | -40 C | 0 C | 27 C | 60 C | 100 C | 140 C |
|---|---|---|---|---|---|---|
| tt | 14.81 | 16.22 | 17.22 | 23.45 | 51.53 | 171.96 nA |
| ff | 21.28 | 26.61 | 38.01 | 75.31 | 260.74 | 949.29 nA |

![The drawn macro](saith_layout.png)

The macro's layout, 214.3 x 128.1 um: the buffer, the core with its two comparators, the
reference over them and the sequencer on the right, inside and beside the tap ring, with the
metal4 supply stripes (layout/saith.tcl; picture by `make layout-png`).

![The drawn core](saith_core_layout.png)

The core's layout: the divider array on the left, the pnp pair and the two comparators on the
right (layout/saith_core.tcl; picture by `make layout-png`).

## Application notes

### Using WARN for power back-off
WARN is a request to reduce PA power, FLAG an order to stop it. A driver that backs off on WARN
keeps the die below the trip and the link running at lower power, where one that waits for FLAG
loses the link for the whole cool-down to 75 C. A simple policy:

1. While WARN is low, run at full power.
2. When WARN rises, step the PA power down (for example by 3 dB) and hold the lower power at
   least until WARN falls. WARN falls about 4.6 C below where it rose, so the die must really
   cool before full power returns, and the power does not chatter.
3. If WARN stays high, step down again after a thermal time constant of the package; the die
   needs seconds, not microseconds, to respond.
4. FLAG overrides everything: while it is high the PA must be off. WARN is high whenever FLAG is,
   so the back-off logic never sees FLAG without WARN, and once tripped WARN falls only with
   FLAG, at 75 C.

The thresholds (run S, and run X for the crossings): WARN rises at 100.83 to 101.59 C over the three corners (100.21 to 101.95 C over the crossings) and falls
4.60 to 4.62 C lower in the cool state, always 13.60 to 13.70 C below the trip, with a sigma of
0.89 C over mismatch at tt. A thermal record on the model (run T) with a PA that halves its
power on WARN: the die cycles between 96.55 and 101.15 C, WARN is high 78% of the time with a 0.136 s period, and FLAG never rises and FLAG never rises.

### Placing the macro
`make` writes the macro's GDS and LEF: build/layout/saith.gds and build/layout/saith.lef (MACRO
saith, CLASS BLOCK, 214.3 x 128.1 um). Connect VDD and VSS by dropping the SoC's vias onto the
metal4 stripes: they run the macro's full height (the three over the buffer's capacitor start at
y = 91.6 um) on a 27.14 um pitch a net. The LEF obstructs metal1 to metal4 over the whole macro
outside the stripes, so an SoC router keeps its signals and clocks off V_D, V_W, TAP and the
comparators. The macro holds no metal5, so the SoC's metal5 grid may cross it anywhere. Signal
pins are on metal3 at the left edge (EN, VBG) and the right edge (CLK, FLAG, WARN, TFORCE,
READY). Magic's antenna check on the macro finds no violation; EN carries the kit's antenna diode
(1 x 1 um), and the LEF gives each pin's gate and diffusion areas.

### VBG before EN
The taps are a ratio of VBG, so a missing VBG reads cool for FLAG and WARN alike. Raise EN only
once VBG is valid, and keep EN low while it is not. Recorded case (run W; the whole macro
extracted, tt, 140 C): with EN raised before the bandgap, and VBG arriving 18.5 us after EN,
FLAG falls at READY (14.50 us after EN) and stays low for 4.76 us, until 19.25 us after EN. The PA would run for 5 us on a
die at 140 C. A VBG check is planned, beyond this macro's specification.

### EN in simulation
The sequencer's flops are cleared by EN's falling edge in the RTL (`negedge en`), as the kit's
flops are cleared by the level in silicon. In an SoC's RTL simulation, drive EN from unknown (or
1) to 0 at the start. A declaration such as `logic EN = 0` makes no edge, and the outputs stay
unknown.

### The ratio-set threshold and what its res-corner cancellation rests on
The comparator trips where V_D(T) = k VA, with k a count of identical res_high_po units, so the
resistors' sheet cancels in k. The diode current comes from a weak-inversion reference,
I_D = n V_T ln(K)/R, and follows the poly sheet as 1/R. In the kit's models the pnp's saturation
current scales as 1/(p+ diffusion sheet), and the kit's res corner moves that sheet together
with the poly. So V_D, and the trip, barely move with the kit's res corner (run X). In silicon
the two sheets are independent. With the poly moved alone (the pnp held at its nominal) the
rising trip is 117.67 C (poly low) and 112.53 C (poly high), a spread that stays inside the
110 to 120 C window (run X). The pnp's own saturation-current spread adds to this and is not
in these figures. WARN lies V_T ln N_W below the same diode, so it moves with the trip, and the
separation stays 13.6 C.

### Noise
The trip's noise is an estimate from .noise (benches/noise.sp, run D, tt). ngspice has no
periodic noise analysis, and its devices are silent in transient. A DC servo holds TRIP at
VDD/2 at the rising trip, and the noise at TRIP is referred to the comparator's input by its
gain and divided by the input's slope: 44.3 uV rms over a 98 kHz noise bandwidth, and 0.023 C rms on a slope of 1.952 mV/C. The comparator's own devices give 65% of the noise power, mostly its long-L load mirror. That is small beside the mismatch sigma, and
the hysteresis keeps the outputs from chattering.

### Models for SoC simulation
- **model/saith.va** (Verilog-A, OpenVAF; `make model`): the macro with the die temperature as a
  pin (T, 1 V = 1 C), for ngspice, with FLAG, READY and WARN. The hysteresis is a smooth
  positive-feedback state, V_W = V_D - V_T ln N_W with N_W following a smooth WHYST state, and
  READY a smooth state a blanking time after EN. At each corner its parameters are fitted to the
  blocks' transistor simulations (saith.fit), each comparator's offset at each of its own trips.
  The module's default parameters are not a fit. Pass the corner's fitted set: the tt set is the
  one in model/saith_afe.sv (benches/thermal.sp carries it as the card saith_tt), and the model
  bench writes each corner's set as a model card (saith_fit.model in its run folder). For
  example, `make all` and then `signoff sim signoff/saith.toml model --corner ss_cold` write the
  ss_cold card to build/signoff/saith.sim.model/spec/model/ss_cold/model/saith_fit.model.
  With its fitted set the model agrees with the transistors within 0.015 / 0.005 / 0.015 C on the
  main trips and 0.015 / 0.005 / 0.025 C on WARN's (tt / ss_cold / ff_hot, run S), within 0.045
  and 0.025 C at every crossing (run X), and it passes func's closed-loop cases, keep and drop
  included.
- **model/saith.sv** (SystemVerilog): the behavioural view for event-driven SoC simulation, with
  WARN. It holds the front end's real-number model (model/saith_afe.sv, with the tt fit typed
  in) and the sequencer's RTL, with the kit's clock gate from the kit's cell Verilog.
- **Thermal record** (run T, on the model): ambient 50 C, R_th 50 C/W, C_th 4 mJ/C, and a PA of
  1.6 W while FLAG is low, so the die would settle at 130 C with the PA left on. FLAG first rises 0.33 s after start. The die then cycles between 75.08 and 114.82 C with a 0.447 s period, and FLAG is high 42.5% of the time. With the PA halving its power while WARN is high, the die cycles between 96.55 and 101.15 C and FLAG never rises.

## Limitations

- Power-down current rises steeply with temperature, to 949 nA (630 nA before the second comparator and the I_W branch; not broken down by block) at ff and 140 C (run D). The
  power-down row holds at tt and 27 C only.
- No internal power-on reset: EN must be held low while VDD ramps.
- FLAG, WARN and READY have no output buffer (see "Pins").
- A missing or late VBG reads cool (see "VBG before EN").
- A VDD step across the whole range with 10 ns edges fails: FLAG can latch high with the die
  below 105 C, and a tripped state can drop with the die above 85 C, because the buffer passes
  VDD to VA above its loop bandwidth. Slower or smaller moves shift the thresholds by a few
  degrees.
