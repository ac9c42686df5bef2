SAITH design review
===================

Each finding below came from a review of the plan, of the first cut, of the whole
specification, of the drawn macro or of its datasheet. Every one was worked as a concrete
failing case. The table gives that case, how bad it was, what was changed, and the test or run
that shows it closed. "CI" is ``bash .ci/run`` on a clean clone of this tree, which runs
``signoff run`` on signoff/saith.toml, signoff/saith_core.toml and signoff/saith_macro.toml.
Figures at three corners read tt / ss_cold / ff_hot.

Severity: *serious* means a wrong flag, a figure that passes a broken circuit, or a run that
cannot judge; *moderate* means a figure off by more than its margin or a user trap; *minor*
means a budget, a document or the house style.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - pm broke the loop inside the load branch, so any buffer passed and fault 2 escaped
     - serious
     - saith_buf has a VFB pin; pm breaks the loop between VA and VFB with Middlebrook's two
       injections, divider and comparators on VA, both HYST states
     - row buffer_pm, every corner (CI)
   * - DR-2
     - entering the tripped state by raising VBG stalls the buffer at ss, 1.7 V
     - serious
     - TFORCE pin; func forces, releases, and expects keep at fall + 2 C and drop at fall - 2 C
     - rows function_tt, function (CI)
   * - DR-3
     - the wake figure timed the counter, not a correct flag
     - serious
     - wake.correct_us: READY high and FLAG right to the end of the run, any FLAG dip at
       140 C gives the run's length
     - rows wake, macro_wake (CI)
   * - DR-4
     - the buffer's slew was left out of the wake budget
     - serious
     - slew at least 0.5 V/us, N = 12 blanking clocks, settling 2 us before READY
     - wake bench's settle_to_ready_us, at least 12.5 us at every corner (CI)
   * - DR-5
     - the start-up row passed a reference that never started
     - serious
     - both records start from the clamped state; a final current under half its design
       value gives the run's length
     - row startup (CI)
   * - DR-6
     - the right-half-plane zero was left out of the margin budget, and a Miller-cap fault
       would escape
     - serious
     - Rz >= 1/gm2 in series with Cc; fault 2 is Rz shorted
     - fault rz_shorted fails buffer_pm (CI)
   * - DR-7
     - centring sensitivity twice too high; fault 1 too thin to be caught
     - serious
     - 0.17 C a percent of I_D; centred by a ninth mirror unit
     - row rise_trip; fault mirror_quarter (CI)
   * - DR-8
     - a missing or late VBG reads cool, so FLAG is not fail-safe against it
     - serious
     - no circuit fix yet: the VBG check (SAITH architecture, section 12) is later work. The
       datasheet requires VBG valid before EN and states what FLAG is fail-safe against
     - recorded case ``make wake-late``; datasheet, "VBG before EN"
   * - DR-9
     - the model kept the tripped state through EN low, where the circuit drops it
     - moderate
     - the model relaxes its state while EN is low; func adds the EN-cycle case
     - model bench's func cases; row function (CI)
   * - DR-10
     - the model's temperature pin was in C where its equations need kelvin
     - serious
     - T_K = V(T) + 273.15 in model/saith.va and model/saith_afe.sv
     - tests/test_model.py; row model_agreement (CI)
   * - DR-11
     - power-down budget: logic leakage 1000 times high, the clock gate's pin low
     - minor
     - budget redone; idd_off from one transient with the clock running
     - row idd_off (CI)
   * - DR-12
     - fault 1 at four times the diode current puts the trip past the sweep's end, a crash
     - serious
     - fault 1 is a quarter of the current (2 of 9 units)
     - fault mirror_quarter fails rise_trip at every corner (CI)
   * - DR-13
     - the model's state had no TFORCE term, so func's keep case dropped on the model
     - moderate
     - tau dx/dt = 1 - (1 - TFORCE)(1 - EN r (1 + y)/2) - x; rising and falling trips from
       upward and downward ramps
     - model bench's keep and drop cases (CI)
   * - DR-14
     - the macro's metal4 stripes would short the flow's own straps, and its metal5 would meet
       the SoC's grid
     - serious
     - the flow's own grid (metal1 rails, metal4 straps, no metal5); stripes on the straps'
       positions; the layout script fails on any metal5
     - DRC, LVS and LEF of signoff/saith_macro.toml (CI)
   * - DR-15
     - the model's WARN fall, taken by a sweep down from 140 C, is the main release: 75.1 C
       against the transistors' 96.9 C
     - serious
     - the model bench turns its ramp between the WARN rise and the main rise and compares
       that fall with the transistors' forced one (HYST 0, WHYST 1)
     - row model_warn_agreement, every corner (CI)
   * - DR-m1
     - third round: without its own sink the WARN comparator halves the main one's 1 uA; the
       I_W mirror is 4.5%, not 3%
     - minor
     - I_BP2 from MBP2, a copy of MBP; WARN's sigma budgeted at 1.1 C
     - rows warn_sigma_rise (0.89 C at tt) and trip_sigma_rise (CI)
   * - DR-m2
     - third round: the I_D wire is V_D, a 30 kohm comparator input across the top level, and
       I_W is V_W
     - minor
     - V_D and V_W each about 29 um, between VSS shields, crossing nothing digital
     - layout/saith.tcl; the macro's LVS (CI)
   * - DR-m3
     - third round: the antenna list (EN, VBG, CLK, TFORCE reach gates only)
     - minor
     - Magic's antenna check on the macro; EN carries the kit's diode
     - ``make``: "saith: antenna check: 0 violations"
   * - MR-1
     - the LEF obstructed metal4 only over the buffer's capacitor, so an SoC router could run
       a clock over V_D, TAP and the comparators
     - serious
     - obsm4 unlocked and painted over the whole macro after the GDS, before ``lef write``:
       metal4 pins and obstructions cover 95% of the macro, against 13%
     - LEF check of signoff/saith_macro.toml (CI)
   * - MR-2
     - VA dipped to -0.20 to -0.36 V at enable, forward-biasing the junctions on VA
     - moderate
     - the buffer's output gate clamped to VSS and M6's drain opened (MDS) while EN is low,
       so Cc idles at 0 V (SAITH design notes, "Buffer", note 4); RZ 54 um
     - row va_min, every corner at -40 and 140 C (lowest +1.3 mV, CI); buffer_pm 84.9 /
       98.2 / 69.3 deg
   * - MR-3
     - idd_off rose from 9.66 to 17.28 nA with the drawn sequencer, cause unknown
     - minor
     - none needed: 15.9 nA is the clock gate's clock pin as drawn (the kit's SPICE carries
       no wiring capacitance and read it at half); no cell the flow adds draws current
     - SAITH design notes, "Sequencer", note 4; row idd_off (CI)
   * - MR-4
     - the review table lay in docs/review.md without severities
     - minor
     - this table, in doc/ (the only documents folder)
     - this file
   * - MR-5
     - layout/saith.tcl opened with 35 lines on its ports, steps and floorplan
     - minor
     - one-line headers on the files touched; the floorplan drawing moved to the design notes
     - read
   * - FC-1
     - the leaf schematics were grids of labelled devices with no wire
     - minor
     - redrawn with wires; netgen shows each netlist equal to the one it replaced
     - SAITH design notes, "Schematics redrawn"
   * - FC-2
     - the README claimed the res corner cancels without saying it rests on the kit moving the
       p+ diffusion with the poly
     - moderate
     - stated, with the poly-alone corners in the crossing study
     - ``make study-cross``, tt_poly_low and tt_poly_high
   * - FC-3
     - ``make tt`` ran the 30-sample mismatch run and printed nothing for 5 min
     - minor
     - ``make tt`` runs without mismatch; ``make mismatch`` apart
     - README, "Using it"
   * - FC-4
     - the func bench ran two ngspice workers in one run folder
     - moderate
     - one folder a case
     - tests/test_func.py
   * - WS-1
     - buffer phase margin 57.7 deg at ff_hot, under the plan's 60 deg
     - moderate
     - Rz of res_high_po_0p35 sized to 1.2/gm2 at ff_hot
     - row buffer_pm (CI); ``make study-cross``, pm at every crossing
   * - WS-2
     - bench decks opened with paragraphs on their history
     - minor
     - title line and a few short lines
     - read
   * - WS-3
     - the benches simulated the project's own 24-cell netlist, not the 40 cells the flow drew
     - serious
     - the flow's final netlist is the one simulated and compared by LVS
     - the macro's LVS (CI)
   * - WS-4
     - the macro was three layouts and a flow run, joined by estimated loads
     - serious
     - drawn whole, with its LEF; whole-circuit benches on its extraction
     - signoff/saith_macro.toml (CI)
   * - WS-5
     - rise_trip read "met on the schematic" because of the kit inverter on TRIP
     - moderate
     - kit gates simulated from the kit's layout, extracted
     - every row of CI reads "met" on extracted layout
   * - DR-16
     - fourth round: a VBG check whose threshold falls with temperature passes a low VBG on a
       hot die
     - serious
     - open: the VBG check (SAITH architecture, section 12) is not built
     - signoff/pending, vbg_check
   * - DR-17
     - fourth round: a slow VBG ramp lets FLAG fall at READY just above the trip
     - serious
     - open, as DR-16
     - signoff/pending, vbg_check
   * - DR-18
     - fourth round: FLAG and HYST released together let a collapsing VBG drop FLAG
     - serious
     - open, as DR-16
     - signoff/pending, vbg_check
   * - DR-19
     - fourth round: V_P's spread and mismatch not budgeted
     - minor
     - open, as DR-16
     - signoff/pending, vbg_check
   * - DR-20
     - fourth round: with a steady low VBG the check chatters at its crossing
     - minor
     - open, as DR-16
     - signoff/pending, vbg_check
   * - DS-1
     - the datasheet left VDD's movement unbounded, implied saith.va's defaults are fitted, and
       gave half the trip's silicon spread
     - moderate
     - stated; the circuit is unchanged
     - SAITH datasheet, "Operating conditions", "Limitations", "Models for SoC simulation" and
       the ratio-set threshold's note
