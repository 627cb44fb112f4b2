# hueboostpump

hueboostpump is an on-chip LCD bias charge pump for SKY130. It turns a 1.62 to 1.98 V supply
into a regulated, trimmed 5.0 V VLCD for segment-LCD loads up to 20 uA. A four-stage Dickson
pump with gate-boosted PMOS transfer devices (pfet_g5v0d10v5, cap_mim_m3_1 kick capacitors)
carries the load, a small auxiliary pump kicks the transfer gates so that each device conducts
in its linear region, each transfer device's n-well is held at its downstream node's peak by a
pulsed switch, and a StrongARM comparator with skip logic in SystemVerilog pumps or skips each
whole 5 MHz clock cycle.

```
 CLK, EN --> clkgen --K1..K4, WAN, WBN-----------> mainpump --+--> VLCD --> 200 pF, 0 to 20 uA
               |  ^   --KAN, KBN--> auxpump --G1..G5-->  ^     |
               |  |                    ^ N1..N4, VLCD ---+     |
               |  | PUMP                                       |
   STRB, CKREG |  +---- skip_ctrl --> READY                    |
               v           ^ LOW                               |
 VREF -----> comparator ---+  <-- VFB -- divider <-------------+
                                          ^ TRIM[3:0]
```

## Results

mainpump and auxpump are drawn in Magic (layout/, doc/layout.rst) and every figure below that
names "extracted" simulates their extracted layouts (capacitance only) with the other blocks as
schematic netlists: clkgen, the divider, the comparator and the synthesised skip_ctrl as
sky130_fd_sc_hd cells, all in one netlist. Every figure in the table comes from `signoff run` on
signoff/hueboostpump.toml, signoff/mainpump.toml and signoff/auxpump.toml in .ci/run on a clean
clone, the untrimmed sigma included, which CI samples with 30 fixed seeds at all three corners.
Each corner's trim was chosen at 1.8 V and 27 C at code 8 with 10 uA and held (code 7 at tt and
ff_hot, 8 at ss_cold). Every bench starts in the state that a start-up from EN low reaches, in
which the well-hold restore pairs are latched with every hold switch on (doc/wells.rst,
Starting state).

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Mean VLCD after trim, 20 uA / 0 uA (V) | 4.925 to 5.075 (tt 4.95 to 5.05) | 4.977 / 4.986 | 4.985 / 5.018 | 4.986 / 4.994 | regulation, extracted |
| Ripple at 20 uA into 200 pF (mV) | 100 (50 stretch) | **105.9** | 74.2 | **148.2** | regulation, extracted |
| Efficiency at 20 uA (%) | 32 (45 stretch at tt) | 35.9 | 40.5 | **31.2** | regulation, extracted |
| Cycles pumped at 20 uA (%) | 80 | 47.5 | 65.5 | 35.7 | regulation, extracted |
| No-load supply current (uA) | 30 at tt | 9.6 | 8.9 | 16.1 | regulation, extracted |
| Start-up, EN to 4.5 V at 20 uA (us) | 50 at ss_cold | | 23.5 | | startup, extracted |
| Any junction regulating after that start-up (V) | 0 at ss_cold | 1.02 | **1.10** | 0.94 | startup, extracted (tt, ff_hot: make startup-regulation) |
| Hold gate below its well after that start-up (V) | 0.1 at ss_cold | 4.53 | **4.57** | 4.13 | startup, extracted (tt, ff_hot: make startup-regulation) |
| Untrimmed VLCD error sigma (%) | 2 | 0.22 | 0.24 | 0.23 | trip, schematic (no pump in it), 30 samples |
| Pump capacity at 5.0 V, full duty (uA) | 26.1 | 55.3 | 31.5 | 78.5 | stage, extracted |
| Vsg at the end of transfer (V) | 1.67 at ss_cold | 1.42 | **1.22** | 1.62 | stage, extracted |
| Reverse drive on the kick edge (V) | 0 | **0.42** | **0.40** | **0.52** | stage, extracted |
| Transfer well forward bias, full duty (V) | 0 | **1.007** | **1.081** | **0.934** | stage, extracted |
| Transfer well forward bias, start-up (V) | 0 | **1.09** | **1.13** | **1.03** | stage_startup, extracted |
| Gate clamp well forward bias, full duty (V) | 0 | **0.35** | **0.30** | **0.42** | stage, extracted |
| Any well junction, regulating at 20 uA (V) | no row | 1.02 | 1.10 | 0.94 | regulation, extracted |
| Highest 1.8 V node while regulating / after EN falls (V) | 1.98 | | | **2.14 / 2.07** | enlow, extracted |
| Highest g5v0d10v5 gate voltage, full duty / start-up (V) | 5.5 | 5.40 / **6.52** | 5.23 / **6.24** | 5.49 / **6.37** | stage, stage_startup, extracted |
| Highest g5v0d10v5 drain-source voltage, full duty / start-up (V) | 10.5 | 5.39 / 6.51 | 5.22 / 6.24 | 5.45 / 6.33 | stage, stage_startup, extracted |
| Highest MIM voltage, full duty / start-up (V) | 5.0 | **5.49 / 5.10** | **5.37 / 5.02** | **5.57 / 5.16** | stage, stage_startup, extracted |
| Highest MIM voltage after EN falls, no load (V) | 5.0, no row | | | 4.13 | enlow, extracted |
| Kick step reaching its chain node, every device off | 0.97 | 0.995 | 0.994 | 0.995 | kick, mainpump extracted alone |
| Gate-line step reaching its gate, every clamp off | 0.90 | 0.953 | 0.950 | 0.955 | gate, auxpump extracted alone |

| Block | Area (um2) | Size (um) | DRC | LVS | Run |
|---|---|---|---|---|---|
| mainpump | 48,060 | 180 x 267 | 0 errors | match | signoff/mainpump.toml |
| auxpump | 6,713 | 137 x 49 | 0 errors | match | signoff/auxpump.toml |

The two pumps take 54,773 um2 together, against the plan's estimate of about 55,000 um2 for
the whole IP. clkgen, the divider, the comparator and skip_ctrl are not drawn.

![VLCD at tt](doc/plots/regulation_tt.png)

The plot shows the held-code runs of the regulation bench at tt with the extracted pumps,
20 uA and no load, with K1 and the comparator's LOW at 20 uA, from the signoff run above, in
the state that a start-up reaches. Each pumped step at 20 uA is close to 100 mV.
scripts/plot_regulation.py draws it from the bench's waveform files. The layouts are drawn in
doc/plots/mainpump_layout.png and doc/plots/auxpump_layout.png by scripts/plot_layout.py
(`make layout-plots`).

Bold figures miss their limit and stand in signoff/pending with their reasons and recorded
attempts, along with the parts not built yet (model, logic bench, OpenROAD flow, datasheet). In
short:

- Each transfer device's n-well is meant to be held at its downstream node's peak by a pulsed
  hold switch whose gate a cross-coupled restore pair returns to the well. That pair has two
  stable states, and a start-up from EN low reaches the wrong one: every hold gate stays at its
  EN-low level, the hold switches stay on, each well follows its node down, and the transfer
  junctions conduct by about 1 V on every pumped cycle. In that state the ripple misses at tt
  and ff_hot and the efficiency at ff_hot. Started by hand with every hold gate on its well,
  the same benches gave 0.15 to 0.23 V of forward bias, 71.4 to 97.5 mV of ripple and 40.7 to
  45.6 % efficiency, but no start-up reaches that state. A well bias with one stable state is
  not built (design review S6).
- The same latch puts 6.24 to 6.52 V on a restore device's gate at start-up and 5.37 to 5.57 V
  on the restore capacitor CP5 at full duty, against 5.5 V and the MIM's 5.0 V.
- The held wells have no start-up mode and are forward biased by 1.03 to 1.13 V from the
  disabled state, and the gate clamp wells, which follow their chain nodes through
  cross-coupled pairs, by 0.30 to 0.42 V at full duty.
- A single VDD gate kick leaves 1.22 V of overdrive at ss_cold against 1.67 V. Wide gate clamps
  hold the reverse drive to 0.40 to 0.52 V. The larger gate swing is not built.
- Kit-cell outputs and the gate lines overshoot VDD by up to 0.16 V at ff_hot.

The design report (doc/design_report.rst) explains each change from the published ten-stage
generator and gives the well junctions in every mode and the ratings with their runs. doc/ also
holds the notes on the well bias, the gate drive, the clock generator, the divider and
comparator and the pump layouts, the attempts on every unmet row, the design review table, a
note on the corners and their crossings (doc/corners.rst, `make crossings`) and the failures
met on the way. Three make targets run outside CI and are recorded in the notes: `make
crossings`, `make startup-regulation` (the start-up into regulation at tt and ff_hot) and `make
reachable` (each steady-state bench at tt from three starting states, doc/wells.rst).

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

.ci/run calls `make check` on a clean clone with an empty HOME. On a clean clone on 8 cores it
took 2131 s (36 min) in its last run. The start-up run at ss_cold, which now runs on 11.2 us
past READY, sets that time (34 CPU minutes); the regulation runs with the extracted pumps take
8 to 24 CPU minutes each, the no-load ones the longest. Magic, DRC and LVS of both pumps take
under a minute.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | leaf cells; pumps.py, clkgen.py and divcomp.py generate the schematics beside them |
| layout/ | Magic Tcl scripts that draw mainpump and auxpump; `make layout` writes build/layout/*.gds |
| spice/hueboostpump.spice | top level, instances only |
| rtl/skip_ctrl.sv | skip logic; scripts/ synthesises it and writes its SPICE netlist |
| benches/ | ngspice decks: stage, stage_skip, stage_startup, clkgen_timing, trip, and kick_coupling and gate_coupling on the drawn pumps alone; ratings.inc, the rating loop that stage and stage_startup share; full_duty_start.inc, the start of stage and stage_skip; crossings.toml adds the crossing corners |
| hueboostpump/ | whole-circuit benches (regulation, startup, enlow) and the measurement code |
| signoff/ | sign-off configurations (the whole IP, and mainpump and auxpump as drawn blocks), the locked limits and the pending list |
| scripts/ | synthesis of skip_ctrl, its netlist writer and the plot scripts for doc/plots |
| tests/ | pytest tests, test cases and planted faults |
