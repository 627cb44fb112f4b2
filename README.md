# hueboostpump

hueboostpump is an on-chip LCD bias charge pump for SKY130. It turns a 1.62 to 1.98 V supply
into a regulated, trimmed 5.0 V VLCD for segment-LCD loads up to 20 uA. A four-stage Dickson
pump with gate-boosted PMOS transfer devices (pfet_g5v0d10v5, cap_mim_m3_1 kick capacitors)
carries the load, a small auxiliary pump kicks the transfer gates so that each device conducts
in its linear region, each transfer device's n-well is held at its downstream node's peak by a
pulsed switch, and a StrongARM comparator with skip logic in SystemVerilog pumps or skips each
whole 5 MHz clock cycle. Hold EN low while VDD ramps up; skip_ctrl clears PUMP and READY
only while EN is low. With EN low, W1 and the first gate clamp's well are tied to VDD, M1
blocks and the other wells stand on floors a threshold below VDD. N2 to N4, the held wells and
their hold gates keep the charge of the last pumped cycle while VLCD runs down through the load
and the divider, so EN rising again after VLCD has emptied overstresses the gate oxide of the
hold switches and their restore devices in W4 and W5 (below).

```
 CLK, EN --> clkgen --K1..K4, WAN, WBN, OFF----------------> mainpump --+--> VLCD --> 200 pF, 0 to 20 uA
               |  ^   --KAN, KBN, ON, OFF--> auxpump --G1..G5-->  ^     |
               |  |                             ^ N1..N4, VLCD ---+     |
               |  | PUMP                                                |
   STRB, CKREG |  +---- skip_ctrl --> READY                             |
               v           ^ LOW                                        |
 VREF -----> comparator ---+  <-- VFB -- divider <----------------------+
                                          ^ TRIM[3:0]
```

## Results

mainpump and auxpump are drawn in Magic (layout/, doc/layout.rst) and every figure below that
names "extracted" simulates their extracted layouts (capacitance only) with the other blocks as
schematic netlists: clkgen, the divider, the comparator and the synthesised skip_ctrl as
sky130_fd_sc_hd cells, all in one netlist. Every figure in the table comes from `signoff run` on
signoff/hueboostpump.toml, signoff/mainpump.toml and signoff/auxpump.toml in .ci/run on a clean
clone, the untrimmed sigma included, which CI samples with 30 fixed seeds at all three corners,
except the start-up and reenable figures at the corners that CI does not run (tt and ff_hot,
tt and ss_cold), which come from `signoff sim` of the startup and reenable benches.
Each corner's trim was chosen at 1.8 V and 27 C at code 8 with 10 uA and held (code 7 at tt and
ff_hot, 8 at ss_cold). Every bench but the no-load run starts in the state that a start-up
from EN low reaches, with every hold gate on its well, and `make reachable` shows the same
figures from other starts (doc/wells.rst, Starting state).

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Mean VLCD after trim, 20 uA / 0 uA (V) | 4.925 to 5.075 (tt 4.95 to 5.05) | 4.969 / 5.002 | 4.996 / 5.020 | 4.983 / 5.019 | regulation, extracted |
| Ripple at 20 uA into 200 pF (mV) | 100 (50 stretch) | 72.8 | 42.3 | 94.7 | regulation, extracted |
| Efficiency at 20 uA (%) | 32 (45 stretch at tt) | 45.1 | 44.9 | 40.7 | regulation, extracted |
| Cycles pumped at 20 uA (%) | 80 | 35.7 | 70.7 | 25.5 | regulation, extracted |
| No-load supply current (uA) | 30 at tt | 6.3 | 7.1 | 11.8 | regulation, extracted, averaged over whole skip cycles from 4 to 60 us after the hand-set start, while the current per skip cycle is still rising |
| Start-up, EN to 4.5 V at 20 uA (us) | 50 at ss_cold | 13.1 | 38.7 | 9.1 | startup, extracted (tt, ff_hot: signoff sim as in make startup-regulation) |
| Any junction regulating after that start-up (V) | 0 at ss_cold | 0.35 | **0.31** | 0.42 | startup, extracted (tt, ff_hot as above) |
| Hold gate off its well after that start-up (V) | 0.1 at ss_cold | 0.135 | **0.132** | 0.114 | startup, extracted (tt, ff_hot as above) |
| Untrimmed VLCD error sigma (%) | 2 | 0.22 | 0.24 | 0.23 | trip, schematic (no pump in it), 30 samples, with the trip bench's 1 ns STRB edge |
| Pump capacity at 5.0 V, full duty (uA) | 26.1 | 59.2 | 28.3 | 82.3 | stage, extracted |
| Vsg at the end of transfer (V) | 1.67 at ss_cold | 1.39 | **1.27** | 1.62 | stage, extracted |
| Reverse drive on the kick edge (V) | 0 | **0.41** | **0.40** | **0.51** | stage, extracted |
| Transfer well forward bias, full duty (V) | 0 | **0.136** | **0.133** | **0.159** | stage, extracted |
| Transfer well forward bias, start-up (V) | 0 | **1.06** | **1.11** | **1.00** | stage_startup, extracted |
| Gate clamp well forward bias, full duty (V) | 0 | **0.35** | **0.28** | **0.42** | stage, extracted |
| Any well junction, regulating at 20 uA (V) | no row | 0.36 | 0.31 | 0.42 | regulation, extracted |
| Highest 1.8 V node while regulating / after EN falls (V) | 1.98 | | | **2.16 / 2.07** | enlow, extracted |
| Highest g5v0d10v5 gate voltage, full duty / start-up (V) | 5.5 | 4.00 / 4.28 | 3.92 / 3.67 | 4.34 / 4.66 | stage, stage_startup, extracted |
| Highest g5v0d10v5 drain-source voltage, full duty / start-up (V) | 10.5 | 4.00 / 4.28 | 3.92 / 3.67 | 4.00 / 4.61 | stage, stage_startup, extracted |
| Highest MIM voltage, full duty / start-up (V) | 5.0 | 4.18 / 4.01 | 3.98 / 3.69 | 4.42 / 4.25 | stage, stage_startup, extracted |
| Highest MIM voltage through a 5.9 us skip (V) | 5.0 at ff_hot | | | 4.41 | stage_skip, extracted |
| Highest MIM voltage after EN falls, no load (V) | 5.0, no row | | | 4.37 | enlow, extracted |
| Kick step reaching its chain node, every device off | 0.97 | 0.995 | 0.994 | 0.995 | kick, mainpump extracted alone |
| Gate-line step reaching its gate, every clamp off | 0.90 | 0.950 | 0.947 | 0.954 | gate, auxpump extracted alone |
| Any junction with EN low, operating point and 20 us (mV) | 0 | **20.2** | **20.2** | **0.06** | disabled, extracted |
| Substrate over a pump n-well with EN low (V) | 0 | -1.26 | -0.91 | -1.56 | disabled, extracted |
| Highest g5v0d10v5 gate voltage, EN low after regulating and rising again with VLCD emptied (V) | 5.5 | **6.97** | **6.12** | **7.38** | reenable, extracted (tt, ss_cold: signoff sim as in make reenable) |
| Highest g5v0d10v5 drain-source voltage in that run (V) | 10.5 | 6.66 | 5.79 | 6.99 | reenable, extracted (tt, ss_cold as above) |
| Highest MIM voltage in that run (V) | 5.0 | **5.000** | 4.80 | **5.04** | reenable, extracted (tt, ss_cold as above) |
| Any junction while EN stays low after regulating / from EN rising again to 4.5 V (V) | no row | 0.51 / 1.01 | 0.65 / 1.09 | 0.42 / 0.93 | reenable, extracted (tt, ss_cold as above) |
| EN rising again to VLCD at 4.5 V, 20 uA (us) | no row | 13.8 | 48.2 | 9.0 | reenable, extracted (tt, ss_cold as above) |

| Block | Area (um2) | Size (um) | DRC | LVS | Run |
|---|---|---|---|---|---|
| mainpump | 48,060 | 180 x 267 | 0 errors | match | signoff/mainpump.toml |
| auxpump | 7,398 | 137 x 54 | 0 errors | match | signoff/auxpump.toml |

The two pumps take 55,458 um2 together, against the plan's estimate of about 55,000 um2 for
the whole IP. clkgen, the divider, the comparator and skip_ctrl are not drawn.

![VLCD at tt](doc/plots/regulation_tt.png)

The plot shows the held-code runs of the regulation bench at tt with the extracted pumps,
20 uA and no load, with K1 and the comparator's LOW at 20 uA, from the signoff run above.
Each pumped step at 20 uA is about 60 mV, and at no load one pumped cycle lifts VLCD by about
85 mV and the loop then skips for the rest of the plotted 8.6 us.
scripts/plot_regulation.py draws it from the bench's waveform files. The layouts are drawn in
doc/plots/mainpump_layout.png and doc/plots/auxpump_layout.png by scripts/plot_layout.py
(`make layout-plots`).

Bold figures miss their limit and stand in signoff/pending with their reasons and recorded
attempts, along with the parts not built yet (model, logic bench, OpenROAD flow, datasheet). In
short:

- Each transfer device's n-well is held at its downstream node's peak by a pulsed hold switch,
  whose gate is returned to the well after every pulse by a device driven from the next
  transfer gate line. That restore has no state of its own, so the part regulates in the state
  its benches start from. The chain nodes stay within about 0.02 V of their wells in
  regulation, but at full duty each node leads its well by 0.13 to 0.16 V on its kick edge, and
  the hold gates rise up to 0.13 to 0.26 V above their wells.
- The held wells have no start-up mode and are forward biased by 1.03 to 1.14 V from the
  disabled state, and the gate clamp wells, which follow their chain nodes through
  cross-coupled pairs, by 0.29 to 0.42 V at full duty.
- With EN low the chain nodes N2 to N4 are not driven and settle up to 20 mV over the lowest of
  their wells, against 0.15 to 0.28 V before the EN-low state was defined (doc/wells.rst,
  EN-low state).
- A single VDD gate kick leaves 1.26 V of overdrive at ss_cold against 1.67 V. Wide gate clamps
  hold the reverse drive to 0.40 to 0.51 V. The larger gate swing is not built.
- Kit-cell outputs and the gate lines overshoot VDD by up to 0.18 V at ff_hot.
- With EN low nothing discharges N2 to N4, W2 to W5 or H2 to H5. When EN rises again after VLCD
  has emptied, W4 and H4 still stand at 5.4 to 6.0 V as the first gate kicks take G5 down, and
  MRH4 sees 6.12 to 7.38 V from gate to drain (reenable bench, doc/ratings.rst). A disabled
  state that brings them down in order is not built.

The design report (doc/design_report.rst) explains each change from the published ten-stage
generator and gives the well junctions in every mode and the ratings with their runs. doc/ also
holds the notes on the well bias, the gate drive, the clock generator, the divider and
comparator and the pump layouts, the attempts on every unmet row, the design review table, a
note on the corners and their crossings (doc/corners.rst, `make crossings`) and the failures
met on the way. Four make targets run outside CI and are recorded in the notes: `make
crossings`, `make startup-regulation` (the start-up into regulation at tt and ff_hot), `make
reenable` (the reenable bench at tt and ss_cold, which CI runs at ff_hot) and
`make reachable` (each steady-state bench at tt from three starting states, doc/wells.rst).

## Set-up and use

The project needs ngspice, xschem, Yosys, Icarus Verilog, Magic, netgen, KLayout, Python 3 with
venv, the SKY130 PDK under `$PDK_ROOT` (default /opt/pdk) and `signoff`, the project's sign-off
command. Only a run of
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed is on the pending list.

```
make run      # set-up, netlists, layouts, then the whole circuit at typical: VLCD, ripple, efficiency
make check    # set-up, netlists, layouts, pytest, the pending list, then signoff run on each configuration
```

.ci/run calls `make check` on a clean clone with an empty HOME. On a clean clone on 8 cores its
last run took 4015 s (67 min), against the 30 minutes that the specification aims at and within
CI's 120-minute limit; the run before, the first with the reenable bench at ff_hot, took 6166 s,
and its log was not kept. The reenable run at ff_hot took 881 s of CPU in the last run. In it, as
before, the start-up run at ss_cold set the time: READY comes 52.3 us after EN and the bench
runs on 11.2 us past it, and the run took 3801 s of CPU (3340 s in an earlier CI run) and 375,785
time points, against 41 to 44 CPU minutes before the EN-low state. Why the EN-low devices cost
that much simulation time was not traced. The regulation runs with the extracted
pumps take 6 to 21 CPU minutes each, the no-load ones the longest, and the disabled bench
about 7 CPU minutes at each corner. Magic, DRC and LVS of both
pumps take under a minute.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | leaf cells; pumps.py, clkgen.py and divcomp.py generate the schematics beside them |
| layout/ | Magic Tcl scripts that draw mainpump and auxpump; `make layout` writes build/layout/*.gds |
| spice/hueboostpump.spice | top level, instances only |
| rtl/skip_ctrl.sv | skip logic; scripts/ synthesises it and writes its SPICE netlist |
| benches/ | ngspice decks: stage, stage_skip, stage_startup, clkgen_timing, trip, and kick_coupling and gate_coupling on the drawn pumps alone; ratings.inc, the rating loop, and junctions.inc, the well junction traces, that stage, stage_skip and stage_startup share; full_duty_start.inc, the start of stage and stage_skip; crossings.toml adds the crossing corners |
| hueboostpump/ | whole-circuit benches (regulation, startup, enlow, disabled, reenable) and the measurement code |
| signoff/ | sign-off configurations (the whole IP, and mainpump and auxpump as drawn blocks), the locked limits and the pending list |
| scripts/ | synthesis of skip_ctrl, its netlist writer and the plot scripts for doc/plots |
| tests/ | pytest tests, test cases and planted faults |
