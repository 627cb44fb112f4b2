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
     - Not fixed in this circuit: the wells use cross-coupled pairs. The forward bias is printed and listed as unmet
     - stage (junction_max_v, row stage_junctions), startup and regulation (junction_peak_v and one figure a junction); listed in signoff/pending
   * - 6
     - Ripple budget with nominal CK reaches 87 to 94 mV at ff_hot
     - major
     - CK of five 30 um units (9.1 pF)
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
     - not built: the pump layout comes later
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
     - Every pump n-well carries a well-to-substrate junction in the netlist. No well sits on a chain node: each clamp well follows the higher of its two chain nodes, as the main wells do
     - startup at ss_cold and regulation at every corner (well_substrate_peak_v and one figure a well); stage run from 0 V at ss_cold and ff_hot (see Design failures)
   * - W2
     - A well switch timed from the kicks has no correct instant at 1.98 V, so a junction is forward biased through skips
     - major
     - No timed switch is used. The cross-coupled pairs leave a well floating at its peak while neither terminal leads by a threshold, so a skip forward biases nothing
     - stage_skip at tt, ss_cold and ff_hot with signoff sim, outside CI since no row holds it (skip_junction_max_v, at most 7e-8 V through a 10 us skip); regulation at ff_hot with no load
