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
sky130_fd_sc_hd cells. The regulation, startup and trip (tt) figures come from `signoff run
signoff/hueboostpump.toml` in .ci/run on a clean clone. The trip figures at ss_cold and ff_hot,
where no row runs it, come from `signoff sim signoff/hueboostpump.toml trip --corner
ss_cold,ff_hot`. Each corner's trim was chosen at 1.8 V and 27 C at code 8 with 10 uA and held
(code 8 at every corner).

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Mean VLCD after trim, 20 uA / 0 uA (V) | 4.925 to 5.075 (tt 4.95 to 5.05) | 5.005 / 5.027 | 4.996 / 5.016 | 5.011 / 5.037 | regulation, schematic |
| Ripple at 20 uA into 200 pF (mV) | 100 (50 stretch) | 47.7 | 42.0 | 72.2 | regulation, schematic |
| Efficiency at 20 uA (%) | 32 (45 stretch at tt) | 45.8 | 46.9 | 40.4 | regulation, schematic |
| Cycles pumped at 20 uA (%) | 80 | 50.0 | **84.7** | 36.8 | regulation, schematic |
| No-load supply current (uA) | 30 at tt | 7.4 | 7.0 | 12.3 | regulation, schematic |
| Start-up, EN to 4.5 V at 20 uA (us) | 50 at ss_cold | | **57.1** | | startup, schematic |
| Untrimmed VLCD error sigma (%) | 2 | 0.21 | 0.21 | 0.41 | trip, schematic, 30 samples |

![VLCD at tt](doc/plots/regulation_tt.png)

The plot shows the held-code runs of the regulation bench at tt on the schematic, 20 uA and
no load, with K1 and the comparator's LOW at 20 uA. scripts/plot_regulation.py draws it from the
bench's waveform files.

Bold figures miss their limit and stand in signoff/pending with their reasons, along with the
parts not built yet (layout, model, logic bench, OpenROAD flow, datasheet). The p+/n-well
junctions of the transfer devices are forward biased on the kick edges (up to 0.86 V while
regulating at tt and 1.10 V at start-up), which the specification does not allow, and some
1.8 V nodes overshoot VDD; these are listed too. The pump's capacity at ss_cold is short by
about 5 %, which costs both the 80 % duty row and the start-up time; the attempts so far are
recorded in doc/. doc/ also holds the design notes for the gate drive, the clock generator and
the divider and comparator, the design review table and the failures met on the way.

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
took 2057 s (34 min), most of it the start-up run at ss_cold (32 CPU minutes).

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | leaf cells; pumps.py, clkgen.py and divcomp.py generate the schematics beside them |
| spice/hueboostpump.spice | top level, instances only |
| rtl/skip_ctrl.sv | skip logic; scripts/ synthesises it and writes its SPICE netlist |
| benches/ | ngspice decks: stage, stage_skip, stage_startup, clkgen_timing, trip |
| hueboostpump/ | whole-circuit benches (regulation, startup, enlow) and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test cases and planted faults |
