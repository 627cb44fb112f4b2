Design review
=============

The plan was read before design work by reviewers who worked concrete cases through it by hand.
Each finding below was fixed in the plan and is covered by the bench or run named beside it. A
second reading of the plan added two cases about the n-wells (W1 and W2). The figures quoted are
from the schematic; the note each row points to names the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A VDD kick on a one-way clamp opens M2 at ss_cold with Vsg at most 0.61 V, so the pump is no better than a diode Dickson
     - critical
     - Bootstrapped gate: a two-way clamp holds Gk at the downstream node and releases it before the falling KAN or KBN edge (see Gate drive of the main pump)
     - stage bench at tt, ss_cold and ff_hot (vsg_end, vsg_block, vsg_peak), then regulation and startup. Vsg at the end of transfer misses 1.67 V at ss_cold with 1.26 V (listed)
   * - 2
     - A rising KA edge pushes G2 and G4 up, so M2 and M4 conduct backwards
     - minor
     - Active-low KAN and KBN, idle high; a skipped cycle leaves both high
     - stage bench; clkgen_timing (skip_kick_max_v, row skip_kicks_idle); regulation
   * - 3
     - A 90 ns delay chain overlaps the phases at ss_cold; short delays strobe during the phase-2 close
     - major
     - Handshake chain from each CLK edge; PUMP latched once a cycle and gating only the start of a phase (see Clock generator)
     - clkgen_timing at tt, ss_cold and ff_hot: order margins, dead times, transfer windows (rows clock_order, transfer_window_1, transfer_window_2)
   * - 4
     - An open divider foot lets the taps rise to 2.4 V with EN low
     - critical
     - Foot tied to VSS, no enable switch
     - enlow bench at ff_hot, code 0, 0 uA (row divider_en_low; thin_oxide_max_v over every 1.8 V node, row thin_oxide_en_low, listed)
   * - 5
     - Cross-coupled well switches let p+/n-well junctions conduct on every kick edge
     - major
     - Replaced by held wells (case R1). The forward bias left is printed and listed as unmet
     - stage (junction_max_v, row stage_junctions), startup and regulation (junction_peak_v and one figure a junction); listed in signoff/pending
   * - 6
     - Ripple budget with nominal CK reaches 87 to 94 mV at ff_hot
     - major
     - CK of five 30 um units (9.1 pF), later seven (case R2)
     - regulation, ripple_mv at every corner
   * - 7
     - Capacity budget left out the divider current
     - minor
     - Budget 26.1 uA at ss_cold
     - stage (row pump_capacity), regulation (pump_duty_pct, row load_headroom)
   * - 8
     - CPU budget does not close
     - major
     - Held-code runs start from a solved operating point near regulation, counted cycles, a 2 ns step limit
     - every whole-circuit run prints its CPU seconds and time points (cpu_*_s, points_*); CI time in the README
   * - 9
     - Dummy ring around CK doubles the pump area
     - minor
     - No dummy ring on CK
     - signoff/mainpump.toml (drc, lvs, mainpump.area_um2: 48,060 um2 for the main pump with its 28 CK units; see Pump layouts)
   * - 10
     - Efficiency at ff_hot not budgeted
     - minor
     - Budget at every corner
     - regulation, efficiency_pct at every corner
   * - 11
     - Gate nodes swing below ground; Vgs peaks near 5.7 V at start-up
     - minor
     - No n+ diffusion on a gate node; peak Vsg printed through start-up
     - stage (row gate_stress) and startup (vsg_peak_v, gate_min_v)
   * - W1
     - At start-up a falling kick pulls a chain node below ground; a well tied to that node forward biases the substrate, and the PMOS model has no well diode to show it
     - major
     - No well sits on a chain node: each clamp well follows the higher of its two chain nodes, as the main wells do. The schematic carried a well-to-substrate diode on every pump n-well until the pumps were drawn; Magic extracts only the n-well's capacitance, so the benches print each well's lowest voltage against VSS instead
     - startup at ss_cold and regulation at every corner (well_substrate_peak_v and one figure a well); stage run from 0 V at ss_cold and ff_hot (see Design failures)
   * - W2
     - A well switch timed from the kicks has no correct instant at 1.98 V, so a junction is forward biased through skips
     - major
     - First circuit: no timed switch. The held wells of case R1 use pulsed hold switches, which pulse only in pumped cycles, after the upstream kick has fallen, so a skip leaves every well at its peak
     - stage_skip at tt, ss_cold and ff_hot with signoff sim (skip_junction_max_v, at most 1.7e-5 V through a 25-cycle skip with the first restore pairs, 0.02 V at tt with the driven restore, no row); stage_skip at ff_hot in CI for the row skip_mim_voltage; regulation at ff_hot with no load

Repairs from the design read of the first circuit
-------------------------------------------------

A design read of the whole circuit on transistors (netlists, stage and clkgen benches re-run,
copies of the stage bench driven with clkgen's real edges, regulation waveforms at tt) found six
faults. Each row names the run that shows the repair. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - p+/n-well junctions forward biased on every pumped cycle: 0.86 V in regulation at tt (M3), 1.10 V at start-up at ss_cold, 0.43 to 0.58 V in the stage bench
     - critical
     - Held wells with pulsed hold switches, a restore pair on its own line and well reservoirs (see Well bias of the main pump), the best of three recorded attempts (see Attempts on the well bias). In regulation the forward bias falls to 0.08 to 0.12 V. Start-up is not fixed: 1.5 to 1.8 V from 0 V. Unmet rows stay listed
     - stage at tt, ss_cold, ff_hot (row stage_junctions, listed); stage_startup and stage_skip (junction_max_v, skip_junction_max_v); regulation and startup (junction_peak_v, every p+ node of every well; pending row pump_junctions)
   * - R2
     - Capacity at ss_cold 25.9 uA with clkgen's edges against 26.1 uA; the ideal-kick stage bench gave 27.1 uA. The held wells' body effect later cut it to 20.0 uA
     - major
     - Seven CK units of 30 um (12.7 pF a node) instead of five: 29.9 uA at ss_cold on the clkgen-driven stage bench, 14.5 % over the need. The regulation bench pumps 67.2 % of cycles at 20 uA at ss_cold (80 % allowed), startup takes 23.5 us (50 us allowed), and the ripple at ff_hot is 95.6 mV (100 mV allowed). The wider gate clamps of R1's clamp-well work later took it to 28.2 uA, 8 % over the need and under the 10 % margin of the CK budget; the CI run then gave 71.9 % duty, 24.9 us and 93.2 mV
     - stage at every corner (row pump_capacity); regulation (row load_headroom) and startup (row startup) at ss_cold; ripple at ff_hot in regulation
   * - R3
     - The stage bench's ideal kicks gave the gate clamps 10 ns before the downstream kick, where clkgen gives 3.1 ns at tt
     - major
     - stage, stage_skip and the new stage_startup are driven by clkgen itself, with PUMP held high (or taken low for the skip) and VLCD held at 5.0 V or, for start-up, from 0 V into 200 pF and 20 uA
     - stage and stage_startup at every corner in signoff run; stage_skip with signoff sim at every corner, outside CI. gate_reverse on real edges is 0.72 to 1.04 V (listed)
   * - R4
     - 1.8 V devices beyond their rating: KAN 2.62 V and KBN 2.4 V, comparator latch 2.28 V, clkgen delay nodes -0.39 V while regulating at ff_hot, a delay node at 2.076 V after EN falls
     - major
     - KAN and KBN get a 60/0.15 um hold PMOS each, on while the line is high (KAN 2.53 V to 2.14 V). The KB inverter in auxpump is four times wider. Each delay element keeps its long pull-down on and switches it through a minimum device, so no switched long gate dumps charge on the MOS-cap node (-0.45 V to -0.03 V). The comparator's internal nodes lose their reset, and its output reset follows STRB through two inverters with an equalizer across the outputs (2.28 V to 2.0 V). The rows now watch kit-cell nets too, whose switching bumps reach 2.05 to 2.13 V, and stay unmet and listed
     - enlow at ff_hot (rows thin_oxide_en_low, thin_oxide_regulating, thin_oxide_regulating_min)
   * - R5
     - M3 ends its transfer at ss_cold with 0.22 V across it, where the other devices end at 3 mV or less
     - minor
     - Traced to the gate clamp MS3, which cannot pull G3 down to N3 in the dead time before K2 rises (see Gate drive of the main pump). Clamps widened to 20/0.5; the rest needs a larger gate swing and is explained, not fixed
     - stage at ss_cold (left_m3_v 0.38 V with the held wells, vsg_end_m3_v); row gate_overdrive, listed
   * - R6
     - stage.sp and stage_skip.sp set no thread count, and stage.sp defined .param vdd=1.8, so a copy run outside signoff ran at 1.8 V
     - minor
     - The configuration's [spice] init sets num_threads=1 for every run, command benches included. No deck defines vdd; each takes it from the corner. The trim run of the regulation bench sets 1.8 V and 27 C because the specification trims there
     - every bench in signoff run

Review of the held-well scheme
------------------------------

Once the held wells ran on the stage bench, one reviewer who had not worked on them was given the specification and the scheme with its clock order, and worked each edge at
ss_cold and ff_hot, start-up from 0 V, a 30-cycle skip and EN falling, by hand and in its own
copies of the stage bench. The scheme it read had P on KAN and KBN and the earlier pulse end
(attempt 3d). Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - Start-up from 0 V at ss_cold and ff_hot: every well forward biased by 0.93 to 1.17 V in the first cycle and 0.5 to 1.2 V for up to 30 cycles, because the upstream node's kicked level is above a well held at the downstream peak while the drive exceeds the kick
     - critical
     - Not fixed: a start-up mode in which each well follows its upstream node until VLCD is up (for example until READY rises) is not built. Listed
     - stage_startup at every corner (row startup_junctions, listed); startup at ss_cold; pending row pump_junctions
   * - V2
     - At start-up the restore pair cannot bring H back onto a well that moved 2 V during the pulse, because P on KBN only swings 1.24 V below the well
     - critical
     - P now sits a line swing below the well between pulses (PAN, PBN high only inside the pulse), so MRH holds H on the well at every instant but the pulse
     - stage_startup (junction figures include H and P); stage at every corner
   * - V3
     - P1 to P5 pushed 0.38 to 0.71 V above their wells in regulation when the opposite kick lifts KAN or KBN through Ca and Cb
     - major
     - P moved to its own lines PAN and PBN, which carry no gate capacitor: 0.095 V at tt, at most 0.116 V at ff_hot
     - stage at every corner (row stage_junctions)
   * - V4
     - The held wells' body effect leaves 20.0 uA at ss_cold against 26.1 uA, with 1.19 V of Vsg at the end of transfer
     - critical
     - Capacity met by seven CK units (29.9 uA at ss_cold, case R2). The larger gate swing that would restore the overdrive is not built; gate_overdrive stays listed
     - stage at ss_cold (rows pump_capacity, gate_overdrive)
   * - V5
     - Falling nodes drag a held well by about 3 %, leaving H and P above it; the well lags N4 and N2 by up to 0.1 V on the kick edge at ff_hot
     - minor
     - H now held on the well between pulses (V2). The lag and the P droop remain, about 0.1 V
     - stage at every corner (row stage_junctions, listed)
   * - V6
     - With EN low the floating wells settle 0.08 to 0.5 V below their highest node in a DC operating point, and W1 is not tied to VDD
     - minor
     - W1 tied to VDD and the other wells on floors with EN low (S3). N2 to N4 settle at
       their wells' level within 1.4 mV. Listed
     - disabled bench (row disabled_junctions, listed)
   * - V7
     - The gate clamp wells X1 to X5 still use cross-coupled pairs and are forward biased by 0.6 to 1.1 V; the stage bench's junction print did not cover them
     - major
     - Not fixed. The stage benches now print clamp_junction_max_v, and regulation and startup include every clamp junction in junction_peak_v. Listed
     - stage and stage_startup (clamp_junction_max_v, row clamp_junctions, listed); stage_skip (skip_clamp_junction_max_v, outside CI)

The reviewer also noted that each hold pulse starts only 0.24 to 0.5 ns before its kick and ends
about 0.1 ns before KAN or KBN falls, and that the dead time the architecture asked to widen for
the pulse was not built, because widening it with this switch drains the held well (attempt 3c).

Review of the dead-time clamps
------------------------------

Dead-time clamps MD2 to MD4 were added to auxpump to hold G2 to G4 on their nodes through the
dead time (attempt 3b in Attempts on the gate overdrive). One reviewer who had not worked on
them was given the specification and the change, and worked each edge at ss_cold and ff_hot,
start-up from 0 V, a 25-cycle skip, the first cycle after it and EN falling, in its own copies
of the stage and enlow decks. The corner crossings found a further case before the review
ended. The clamps were then taken out.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Light load at ff_hot (enlow deck, code 0, no load, EN high for 30 us): N2 reaches 3.0 V in
       M2's transfer against 1.98 V on KA, so MD2 conducts, pulls G2 from 0.74 to 2.52 V and
       M2 ends at 0.37 V of source-gate voltage instead of 2.34 V
     - major
     - Dead-time clamps taken out. A control swinging from VSS to about 2 VDD would be needed,
       and is not built
     - stage at every corner (no dead-time clamp in the netlist); gate_overdrive listed
   * - D2
     - First pumped cycle after EN rises at ff_hot: VA and VB start at 0.95 V, so MD4 conducts
       through M4's transfer and M4 ends at 0.54 V
     - minor
     - Taken out with D1
     - stage_startup and stage at every corner (no dead-time clamp in the netlist)
   * - D3
     - KA, the new 1.8 V line, reaches 2.12 V while regulating at ff_hot
     - minor
     - Taken out with D1. KAN and KBN still reach 2.12 V (row thin_oxide_regulating, listed)
     - enlow at ff_hot
   * - D4
     - The gate drive notes still described the clamps as not built
     - minor
     - Notes updated
     - Gate drive of the main pump
   * - X2
     - Fast and hot at 1.62 V (make crossings): VA reaches 3.05 V while N4 rises to 4.1 V, so
       MD4 conducts and M4 ends its transfer at 0.07 V
     - major
     - MD4 taken out first, then every dead-time clamp with D1. The case is kept as the row
       transfer_on_low_supply
     - stage at ff_hot with VDD at 1.62 V (row transfer_on_low_supply)

The reviewer found no fault in the doubler's start from 0 V, the gate stress of the new devices
(at most 4.81 V) or the long skip. It did not work EN falling or light load at ss_cold, tt,
other trim codes, mismatch or extracted parasitics.


Layout
------

Cases found once mainpump and auxpump were drawn and the stage bench ran on their extracted
netlists (signoff sim and copies of its deck run through ngspice, see Pump layouts and Design
failures).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The drawn gate clamps couple each gate to its chain nodes (12 fF downstream, 4.4 fF
       upstream); the capacity at ss_cold falls from 30.8 to 25.5 uA against 26.1 uA
     - major
     - Ca and Cb from 18 to 22 um, and the clamps drawn with met1 over one fifth of each strip
       (4.0 and 3.4 fF); 29.1 uA at ss_cold
     - stage on the extracted pumps at every corner (row pump_capacity); auxpump row gate_coupling
   * - L2
     - The stage bench started the held wells 1.6 V above their nodes; on the extracted pump
       they had not settled when the deck read them, and CP4 read 5.09 V against 5.0 V
     - minor
     - Wells start near their full-duty peaks; CP4 reads 4.45 V at ss_cold
     - stage at every corner (row mim_voltage)
   * - L3
     - The main pump's extracted capacitance raises the transfer-well forward bias at tt from
       0.11 to 0.20 V. Deleting the capacitors on the pulse lines WAN, WBN, PAN and PBN (60 to
       104 fF each, 19 fF between WAN and WBN) gives 0.145 V, and those on the hold gates and
       restore nodes 0.168 V. Stronger pulse drivers in clkgen gave back only 0.01 V
     - minor
     - None yet: the row stage_junctions was already unmet and stays listed with the extracted
       figures
     - stage at every corner (row stage_junctions, listed)
   * - L4
     - A top-plate spine that misses the chain strap leaves a CK column on the port but off the
       transfer devices
     - major
     - Planted as tests/faults/ck3_spine_short.patch
     - signoff/mainpump.toml, fault caught by lvs
   * - L5
     - Magic extracts no n-well to substrate diode, so no simulation shows current through that
       junction
     - minor
     - None needed while no well goes below VSS: every bench prints each well's lowest voltage
     - regulation, startup and enlow (well_substrate_peak_v, well_substrate_after_en_v)
   * - L6
     - In a long skip at ff_hot no hold pulse comes, P4 and P5 drift up to their wells through
       MRP4 and MRP5, and PAN and PBN idle low, so CP4 and CP5 carry their wells' 5.3 to 5.55 V
       against the MIM's 5.0 V range (enlow at ff_hot, code 0, no load)
     - major
     - None yet: the restore circuit is not changed. A restore line that idles high, or a
       restore node held below its well through skips, would be needed
     - enlow prints mim_max_v after EN falls (no row); listed in signoff/pending as
       restore_capacitor_rating


Design read of the drawn pumps
------------------------------

One reviewer read the landed circuit with its pumps extracted: the netlists, the extracted
junction areas, the start-up run's operating point, the notes and the pending list, and then
the waveforms of a start-up from EN low continued into regulation. The rows give each case with
its state after the benches were moved to the state that a start-up reaches. The figures are
from the extracted pumps and name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The whole-circuit start-up at ss_cold runs with 1.13 to 1.16 V of forward bias (N3 over
       W4). The kit's junction model gives milliamps a junction there, and in silicon the
       vertical PNP (gain 17 to 19) would send most of it into the substrate, tied only by a
       ring at the block's edge
     - critical
     - In part: p-tap strips now run along both sides of the transfer row and between the gate
       clamps, tied to VSS, to collect the injected current. The held wells still have no
       start-up mode, and a well bias in which no well sits below either terminal of its
       device at any kick edge is not built (D1)
     - startup at ss_cold (junction_peak_v, no row); stage_startup at every corner (row
       startup_junctions, listed, 1.03 to 1.13 V)
   * - S2
     - stage_startup ran `tran ... uic` with every node at 0 V under a full VDD, so W1 started
       a whole VDD below M1's source, a step that no real start-up takes
     - major
     - stage_startup now starts from the operating point with PUMP held low and releases PUMP
       just after a CLK edge. The junction figure went from 1.41 to 1.62 V to 1.03 to 1.13 V,
       and the real start-up showed two new misses, MRH5's gate P5 at 6.24 to 6.52 V over its
       drain H5 and CP4 or CP5 at 5.02 to 5.16 V, which went with the restore pair (S6)
     - stage_startup at every corner (rows startup_junctions, startup_hv_gate and
       startup_mim_voltage, listed); figures before and after in Well bias of the main pump
   * - S3
     - With EN low every well settles 0.15 to 0.28 V below a p+ terminal of its device (VDD over
       W1 0.173 V and over X1 0.279 V at ss_cold, in the start-up run's operating point)
     - minor
     - W1 and X1 are tied to VDD, G1 pulled to VDD with KB high so that M1 blocks, N1 pulled
       down by a PMOS, and W2 to W5 and X2 to X5 stand on floors a threshold below VDD, all on the line
       OFF (see EN-low state in Well bias of the main pump). N2 to N4 are not driven and settle
       at their wells' level, within 1.4 mV at ss_cold on the schematic
     - disabled bench at every corner (rows disabled_junctions, listed, and
       disabled_well_substrate)
   * - S4
     - In a long skip at ff_hot CP4 and CP5 carry 5.55 V before EN falls and 5.33 V after it
       (enlow from the hand-set state); in the state a start-up reaches, P5 sits on its well, so
       CP5 carries 5.37 to 5.57 V at full duty
     - major
     - The restore pair and its capacitors are gone (see S6): each hold gate is returned to its
       well by a device whose gate is the next transfer gate line. The highest MIM is now CK4
       or CW at 3.98 to 4.43 V at full duty and 4.41 V through a 5.9 us skip at ff_hot
     - stage at every corner (row mim_voltage); stage_skip at ff_hot through a skip of about
       5.9 us (row skip_mim_voltage); enlow (mim_max_v, no row)
   * - S5
     - skip_ctrl clears its flip-flops only on EN low and READY is only ever set, so a supply
       ramp with EN high leaves READY and PUMP undefined
     - major
     - Rule stated with EN in the README: hold EN low while VDD ramps up; skip_ctrl clears PUMP
       and READY only while EN is low. No power-on clear
     - not covered; the Icarus reset test is not built (pending row logic_reset)
   * - S6
     - A start-up from EN low leaves every hold gate at its EN-low level as its well rises.
       MRPk then ties Pk to the well and the restore pair latches with the hold switch on, so
       each well follows its downstream node down on every kick and the transfer junctions
       conduct on every pumped cycle. The benches started from a hand-set .ic with every hold
       gate on its well, the other stable state, which no start-up reaches
     - critical
     - The benches start where a start-up ends (the start-up bench runs on 11.2 us past
       READY and prints the junctions and each hold gate's offset from its well), and the
       restore pair is replaced by MRHk with its gate on the next transfer gate line, which
       returns each hold gate to its well in every pumped cycle whatever state it was left in.
       The stage bench now gives the same figures from every hold gate on its well, 2 V below
       it and at its EN-low level, and ripple and efficiency are met at every corner
     - startup at ss_cold (rows startup_regulating_junctions and startup_hold_gates), make
       startup-regulation at tt and ff_hot, make reachable at tt; regulation at every corner
       (rows ripple and efficiency)

Review of the driven restore
----------------------------

Before the restore pair was replaced, one reviewer who had not worked on the circuit was given
the specification, the scheme (each hold gate returned to its well by MRHk with its gate on the
next transfer gate line, no restore node) and the clock order, and worked the cases of
disabled state, start-up, regulation, a long skip, EN falling and EN rising again 1 us later by
hand at ss_cold and ff_hot. No simulation was run for the review. The reviewer found no second
stable state: MRHk's source is the well, at or above the next device's source, so it conducts
whenever the next device transfers, and Hk does not feed back into its own restore. The rows
give the faults that were found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Start-up: while the drive exceeds the kick, the upstream node's kicked level rises above
       a well held at its downstream node's peak (N1 from 1.31 to 2.82 V against W2 at about
       1.17 V on the first edge at ss_cold, then 0.2 to 0.5 V on every cycle for about 40
       cycles at ss_cold and 20 at ff_hot), and in the first pulses MHk must lift its well by a
       whole kick, so the node leads its well by about 0.6 V
     - critical
     - None yet. Three attempts on a copy (upstream hold switches, always on or until READY,
       and wider switches) reached 1.04 V at tt at best against 1.155 V: the first kick sets
       the figure, and the peaks of M4, M3 and M2 cross at VLCD of 1.6, 2.0 and 2.5 V, so READY
       is too late a hand-over. A slower first kick and a hand-over at each stage's own
       crossing are next (Attempts on the start-up junctions)
     - stage_startup at every corner (row startup_junctions, listed); startup at ss_cold
   * - D2
     - A well that falls during its own pulse leaves Hk above it when the line returns: after
       EN falls between ENA and the end of the cycle, skip_ctrl clears PUMP at once, phase 2
       never runs and the next phase-1 peaks come back 0.7 to 1.1 V below the held W1 and W3;
       a restart from a partly bled VLCD does the same on W4 and W5. Hk then stands 0.2 V
       (ss_cold) to 0.7 V (ff_hot) above its well for 1 to 3 ns, under 1 fC an event
     - major
     - Hold pulses now start when the kicks are sensed high (HIGH13, HIGH24) instead of with
       the phase enable, which halves the drop within a pulse (see Attempts on a well bias with
       one stable state). PUMP is still cleared at once when EN falls; clearing it only at
       CKREG goes with the logic's power-up behaviour (S5)
     - enlow at ff_hot (junction_after_en_v, no row); regulation (junction_peak_v, pending row
       pump_junctions)
   * - D3
     - With EN low, VDD stands 0.173 V over W1 and 0.279 V over X1 at ss_cold, and a tie of W1
       and X1 to VDD alone would leave W2 to W5 0.15 to 0.18 V under their upstream nodes,
       because M1 with its gate on N1 acts as a diode from VDD and feeds the chain into the
       divider
     - minor
     - Built as proposed, with G1 pulled to VDD by MG1 (KB high alone leaves G1 floating), N1
       pulled down and floors on the other wells, since the chain does not bleed to 0 V by
       itself (see S3 and the review of the EN-low state below)
     - disabled bench at every corner (rows disabled_junctions, listed, and
       disabled_well_substrate)
   * - D4
     - In the first phase 2 at ff_hot N4 kicks to about 3.6 V while G5 falls to -1.2 to
       -1.7 V, so MRH4 and MRH5 see 4.2 to 5.3 V from well to gate, as Mr does
     - minor
     - None needed while it stays under 5.5 V; stage_startup prints it
     - stage_startup at every corner (row startup_hv_gate)
   * - D5
     - The benches started every hold gate at its EN-low level, far below its well; with the
       driven restore no start-up leaves it there, and before the first restore the open hold
       switches drain every well into its node in the first cycle
     - minor
     - The stage decks and held-code runs start every hold gate on its well, and make reachable
       keeps the far-below and EN-low starts as checks
     - make reachable at tt (stage, stage_skip, regulation, enlow from three starts)

Review of the EN-low state
--------------------------

The EN-low state (OFF from clkgen, W1 tied through TW1, G1 pulled to VDD through TX1, N1 pulled
down by a PMOS, floors on the other wells) was given to a reviewer who had no part in it,
together with the specification, the pump schematics and the notes. The reviewer worked the
operating point, EN falling in phase 1, in the dead time, in phase 2 and in a long skip, EN
rising again 1 us later and the floors in regulation, at ss_cold and ff_hot, on short ngspice
runs of clkgen and both pumps (schematic, 200 pF and 5 MOhm on VLCD, PUMP dropped with EN in
place of skip_ctrl). The supply ramp, 125 C, EN falling at ss_cold outside phase 1 and the
decay over milliseconds were not worked. The operating point showed no static path from VDD
(0.23 nA at ff_hot without the clock) and every device within its rating.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - EN falling in phase 1: KB, then a NAND of KBN and EN, rose 1.5 ns after EN, so MS1 let
       go of G1 at N1's kicked level. N1 then fell with K1 while G1 stayed up, and G1 stood
       0.64 V (ff_hot) and 0.50 V (ss_cold) over X1 for about 10 ns, on the 80 um clamp's
       drain
     - major
     - KB is now a NAND of KBN and ON, the inverse of OFF, so MS1 keeps G1 on N1 until every
       kick has settled low, and MTX1 ties X1 to VDD (E4). The reviewer's deck on the new
       netlists gives 0.28 V (ff_hot) and 0.13 V (ss_cold) on G1 over X1, below the 0.43 and
       0.24 V that VDD already reaches over X1 on the same edge, where the clamp well lags
       its node (row clamp_junctions)
     - the review's own deck only: enlow drops EN at a CLK falling edge, outside phase 1
   * - E2
     - EN rising again 1 us after it fell, ff_hot: KB fell before OFF, MS1 dragged X1 0.24 V
       under VDD for 0.5 ns, OFF's falling edge pulled TX1 to -0.26 V (MNTX1's n+ drain
       0.34 V forward for 0.1 ns) and TW1 to -0.11 V, and W1 was left 38 mV under VDD until
       the first kick
     - minor
     - None yet. With KB on ON, X1 still falls 0.37 V under VDD for about 1 ns as MS1 pulls
       G1 from VDD to N1, and TX1 reaches -0.20 V. A slower OFF edge or a capacitor on TW1 and
       TX1 would help; not built
     - the review's own deck only
   * - E3
     - OFF's rising edge lifts TW1 0.07 to 0.09 V over W1 and TX1 0.15 to 0.21 V over X1 for
       about 0.1 ns, through the gates of MRT1 and MRTX1
     - minor
     - None yet, for the same reason as E2
     - enlow (transfer_junction_after_en_v prints the TW1 figure)
   * - E4
     - At ss_cold MXA1 does not tie X1 to VDD: N1 stops at 0.855 V, a threshold above VSS, so
       MXA1 sees 0.77 V, under its threshold, and X1 rests on its VDD junctions at zero bias
     - minor
     - MTX1 (1/0.5, gate TX1) ties X1 to VDD while OFF is high
     - disabled bench at every corner
   * - E5
     - The first kick after EN rises again lifts N1 0.68 to 0.79 V over W1 at ff_hot
     - major
     - None: this is the start-up case D1, not made worse (1.03 V on W4 at ff_hot)
     - stage_startup (row startup_junctions, listed)
   * - E6
     - Clamp wells X2 to X4 sit 0.46 to 0.54 V under their gates as EN falls, as in regulation
     - major
     - None: case V7, row clamp_junctions
     - stage, enlow

Review of the well bias from start-up
-------------------------------------

The landed well bias was read by a reviewer who worked the mode changes through it and ran
them on the extracted pumps.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - EN rising after VLCD ran down: H4 and H5 still near 6 V, so MRH4 sees 7.4 V gate to drain
     - major
     - Not built: an ordered EN-low discharge of chain, wells and hold gates
     - reenable (rows reenable_hv_gate, reenable_mim_voltage, listed)
