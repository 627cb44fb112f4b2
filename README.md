# hueboostpump

hueboostpump is an on-chip LCD bias charge pump for SKY130. It turns a 1.62 to 1.98 V supply
into a regulated, trimmed 5.0 V VLCD for segment-LCD loads up to 20 uA. A four-stage Dickson
pump with gate-boosted PMOS transfer devices (pfet_g5v0d10v5, cap_mim_m3_1 kick capacitors)
carries the load, a small auxiliary pump kicks the transfer gates so that each device conducts
in its linear region, each transfer device's n-well is held at its downstream node's peak by a
pulsed switch, and a StrongARM comparator with skip logic in SystemVerilog pumps or skips each
whole 5 MHz clock cycle.

```
 CLK, EN --> clkgen --K1..K4, WAN, WBN, PAN, PBN-> mainpump --+--> VLCD --> 200 pF, 0 to 20 uA
               |  ^   --KAN, KBN--> auxpump --G1..G5-->  ^     |
               |  |                    ^ N1..N4, VLCD ---+     |
               |  | PUMP                                       |
   STRB, CKREG |  +---- skip_ctrl --> READY                    |
               v           ^ LOW                               |
 VREF -----> comparator ---+  <-- VFB -- divider <-------------+
                                          ^ TRIM[3:0]
```

## Results

Every figure below comes from ngspice on the schematic netlists (kit transistors, junction
areas and estimated wire loads, no layout yet), with the whole circuit simulated as one
netlist: clkgen, auxpump, mainpump, divider, comparator and the synthesised skip_ctrl as
sky130_fd_sc_hd cells. Every figure in the table comes from `signoff run
signoff/hueboostpump.toml` in .ci/run on a clean clone, the untrimmed sigma included, which
CI samples with 30 fixed seeds at all three corners. Each corner's trim was chosen at 1.8 V
and 27 C at code 8 with 10 uA and held (code 7 at tt and ff_hot, 8 at ss_cold).

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Mean VLCD after trim, 20 uA / 0 uA (V) | 4.925 to 5.075 (tt 4.95 to 5.05) | 4.969 / 5.001 | 4.997 / 5.020 | 4.982 / 5.019 | regulation, schematic |
| Ripple at 20 uA into 200 pF (mV) | 100 (50 stretch) | 72.8 | 40.6 | 93.2 | regulation, schematic |
| Efficiency at 20 uA (%) | 32 (45 stretch at tt) | 46.2 | 45.9 | 40.9 | regulation, schematic |
| Cycles pumped at 20 uA (%) | 80 | 35.7 | 71.9 | 25.9 | regulation, schematic |
| No-load supply current (uA) | 30 at tt | 6.2 | 6.9 | 11.6 | regulation, schematic |
| Start-up, EN to 4.5 V at 20 uA (us) | 50 at ss_cold | | 24.9 | | startup, schematic |
| Untrimmed VLCD error sigma (%) | 2 | 0.22 | 0.24 | 0.23 | trip, schematic, 30 samples |
| Pump capacity at 5.0 V, full duty (uA) | 26.1 | 58.4 | 28.2 | 81.2 | stage, schematic |
| Vsg at the end of transfer (V) | 1.67 at ss_cold | 1.38 | **1.25** | 1.58 | stage, schematic |
| Reverse drive on the kick edge (V) | 0 | **0.35** | **0.32** | **0.44** | stage, schematic |
| Transfer well forward bias, full duty (V) | 0 | **0.108** | **0.087** | **0.129** | stage, schematic |
| Transfer well forward bias, start-up (V) | 0 | **1.68** | **1.53** | **1.83** | stage_startup, schematic |
| Gate clamp well forward bias, full duty (V) | 0 | **0.34** | **0.24** | **0.34** | stage, schematic |
| Any well junction, regulating at 20 uA (V) | no row | 0.33 | 0.28 | 0.47 | regulation, schematic |
| Highest 1.8 V node while regulating / after EN falls (V) | 1.98 | | | **2.12 / 2.08** | enlow, schematic |
| Highest g5v0d10v5 gate voltage, full duty / start-up (V) | 5.5 | 3.79 / 4.01 | 3.19 / 3.64 | 4.35 / 4.34 | stage, stage_startup, schematic |
| Highest g5v0d10v5 drain-source voltage, full duty / start-up (V) | 10.5 | 3.35 / 4.01 | 2.82 / 3.64 | 3.67 / 4.34 | stage, stage_startup, schematic |
| Highest MIM voltage, full duty / start-up (V) | 5.0 | 4.19 / 4.04 | 3.97 / 3.67 | 4.45 / 4.26 | stage, stage_startup, schematic |

![VLCD at tt](doc/plots/regulation_tt.png)

The plot shows the held-code runs of the regulation bench at tt on the schematic, 20 uA and
no load, with K1 and the comparator's LOW at 20 uA, from the CI run above.
scripts/plot_regulation.py draws it from the bench's waveform files.

Bold figures miss their limit and stand in signoff/pending with their reasons and recorded
attempts, along with the parts not built yet (layout, model, logic bench, OpenROAD flow,
datasheet). In short:

- Each transfer device's n-well is held at its downstream node's peak, which cut the forward
  bias at full duty from 0.78 to 0.87 V to about 0.1 V on the stage bench, but the held wells
  have no start-up mode and are forward biased by 1.5 to 1.8 V from VLCD = 0 V.
- The gate clamp wells follow their chain nodes through cross-coupled pairs and stay 0.24 to
  0.34 V forward biased. Wider gate clamps cut the reverse drive to 0.32 to 0.44 V.
- A single VDD gate kick leaves 1.25 V of overdrive at ss_cold against 1.67 V. Dead-time gate
  clamps raised M2 to M4 but conducted through the transfer at light load and at 1.62 V, and
  were taken out. The larger gate swing is not built.
- Kit-cell outputs and the gate lines overshoot VDD by up to 0.14 V at ff_hot.
- Every thick-oxide device and every MIM capacitor stays within its rating at 1.98 V, through
  start-up and after EN falls (doc/ratings.rst).

The design report (doc/design_report.rst) explains each change from the published ten-stage
generator and gives the well junctions in every mode and the ratings with their runs. doc/ also
holds the notes on the well bias, the gate drive, the clock generator and the divider and
comparator, the attempts on every unmet row, the design review table, a note on the corners
and their crossings (doc/corners.rst, `make crossings`, run outside CI) and the failures met on
the way.

## Set-up and use

The project needs ngspice, xschem, Yosys, Icarus Verilog, Python 3 with venv, the SKY130 PDK
under `$PDK_ROOT` (default /opt/pdk) and `signoff`, the project's sign-off command. Only a run of
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed is on the pending list.

```
make run      # set-up, netlists, then the whole circuit at typical: VLCD, ripple, efficiency
make check    # set-up, netlists, pytest, the pending list, then signoff run on each configuration
```

.ci/run calls `make check` on a clean clone with an empty HOME. On a clean clone on 8 cores it
took 1177 s (20 min) in its last run, most of it the no-load regulation runs (about 12 CPU minutes each) and
the start-up run at ss_cold (15 CPU minutes).

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | leaf cells; pumps.py, clkgen.py and divcomp.py generate the schematics beside them |
| spice/hueboostpump.spice | top level, instances only |
| rtl/skip_ctrl.sv | skip logic; scripts/ synthesises it and writes its SPICE netlist |
| benches/ | ngspice decks: stage, stage_skip, stage_startup, clkgen_timing, trip; ratings.inc, the rating loop that stage and stage_startup share; crossings.toml adds the crossing corners |
| hueboostpump/ | whole-circuit benches (regulation, startup, enlow) and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test cases and planted faults |
