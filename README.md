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
sky130_fd_sc_hd cells. The regulation, startup, stage and trip (tt) figures come from `signoff
run signoff/hueboostpump.toml` in .ci/run on a clean clone. The trip figures at ss_cold and
ff_hot, where no row runs it, come from `signoff sim signoff/hueboostpump.toml trip --corner
ss_cold` and `--corner ff_hot` with 30 samples each, on the same circuit. The device and
capacitor rating figures come from `signoff sim` of stage and stage_startup at each corner, on
the same circuit. Each corner's trim was chosen at 1.8 V and 27 C at code 8 with 10 uA and held
(code 7 at tt and ff_hot, 8 at ss_cold).

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Mean VLCD after trim, 20 uA / 0 uA (V) | 4.925 to 5.075 (tt 4.95 to 5.05) | 4.970 / 5.002 | 4.995 / 5.021 | 4.985 / 5.020 | regulation, schematic |
| Ripple at 20 uA into 200 pF (mV) | 100 (50 stretch) | 74.0 | 39.2 | 95.6 | regulation, schematic |
| Efficiency at 20 uA (%) | 32 (45 stretch at tt) | 46.7 | 47.9 | 41.6 | regulation, schematic |
| Cycles pumped at 20 uA (%) | 80 | 35.1 | 67.2 | 25.5 | regulation, schematic |
| No-load supply current (uA) | 30 at tt | 6.2 | 6.7 | 11.2 | regulation, schematic |
| Start-up, EN to 4.5 V at 20 uA (us) | 50 at ss_cold | | 23.5 | | startup, schematic |
| Untrimmed VLCD error sigma (%) | 2 | 0.22 | 0.24 | 0.23 | trip, schematic, 30 samples |
| Pump capacity at 5.0 V, full duty (uA) | 26.1 | 59.9 | 29.9 | 82.8 | stage, schematic |
| Well junction forward bias, regulation (V) | 0 | **0.095** | **0.083** | **0.116** | stage, schematic |
| Well junction forward bias, start-up (V) | 0 | **1.69** | **1.54** | **1.84** | stage_startup, schematic |
| Gate clamp well forward bias (V) | 0 | **0.69** | **0.62** | **0.77** | stage, schematic |
| Highest 1.8 V node while regulating / after EN falls (V) | 1.98 | | | **2.14 / 2.07** | enlow, schematic |
| Highest g5v0d10v5 gate voltage, regulation / start-up (V) | 5.5 | 3.83 / 4.05 | 3.22 / 3.75 | 4.38 / 4.37 | stage, stage_startup, schematic |
| Highest g5v0d10v5 drain-source voltage, regulation / start-up (V) | 10.5 | 3.44 / 4.05 | 2.92 / 3.75 | 3.77 / 4.29 | stage, stage_startup, schematic |
| Highest MIM voltage, regulation / start-up (V) | 5.0 | **5.85 / 5.47** | **5.49 / 5.05** | **6.03 / 5.57** | stage, stage_startup, schematic |

![VLCD at tt](doc/plots/regulation_tt.png)

The plot shows the held-code runs of the regulation bench at tt on the schematic, 20 uA and
no load, with K1 and the comparator's LOW at 20 uA, from the CI run above.
scripts/plot_regulation.py draws it from the bench's waveform files.

Bold figures miss their limit and stand in signoff/pending with their reasons, along with the
parts not built yet (layout, model, logic bench, OpenROAD flow, datasheet) and the rows of the
gate drive that stay unmet (overdrive at ss_cold and reverse drive). Each transfer device's
n-well is now held at its downstream node's peak, which cut the forward bias in regulation from
0.78 to 0.87 V to about 0.1 V on the stage bench, but the held wells have no start-up mode and
are forward biased by 1.5 to 1.8 V from VLCD = 0 V, and the gate clamp wells still use
cross-coupled pairs. Three attempts on the well bias are recorded in doc/attempts.rst, and the
scheme in doc/wells.rst. Seven CK units a node carry 29.9 uA at ss_cold against 26.1 uA
needed, which brought the 80 % duty and start-up rows within their limits. Kit-cell outputs
and the gate lines still overshoot VDD by up to 0.16 V at ff_hot. doc/ also holds the design
notes for the gate drive, the clock generator and the divider and comparator, the design review
table, the device and capacitor ratings, a note on the corners and their crossings (`make
crossings`, run outside CI) and the failures met on the way.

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
took 1045 s (17 min), most of it the no-load regulation runs (about 12 CPU minutes each) and
the start-up run at ss_cold (15 CPU minutes).

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | leaf cells; pumps.py, clkgen.py and divcomp.py generate the schematics beside them |
| spice/hueboostpump.spice | top level, instances only |
| rtl/skip_ctrl.sv | skip logic; scripts/ synthesises it and writes its SPICE netlist |
| benches/ | ngspice decks: stage, stage_skip, stage_startup, clkgen_timing, trip; crossings.toml adds the crossing corners |
| hueboostpump/ | whole-circuit benches (regulation, startup, enlow) and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test cases and planted faults |
