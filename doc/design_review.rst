Design review
=============

The plan was read before design work by reviewers who worked concrete cases through it by hand.
Each finding below was fixed in the plan and is covered by the bench or run named beside it. A
second reading of the plan added two cases about the n-wells (W1 and W2). The figures quoted are
from the schematic; the run that made each is named in the note it points to.

=====  =========================================  ========  =============================================  ==============================================
Case   Failing case                               Severity  Fix or reason for none                         Covered by
=====  =========================================  ========  =============================================  ==============================================
1      A VDD kick on a one-way clamp opens M2 at  critical  Bootstrapped gate: a two-way clamp holds Gk    stage bench (vsg_end, vsg_block, vsg_peak at
       ss_cold with Vsg at most 0.61 V, so the              at the downstream node and releases before     tt, ss_cold, ff_hot, doc/gate_drive.rst); then
       pump is no better than a diode Dickson               the falling KAN or KBN edge                    regulation and startup. Vsg at the end of
                                                                                                           transfer misses 1.67 V at ss_cold (listed)
2      A rising KA edge pushes G2 and G4 up, so   minor     Active-low KAN and KBN, idle high; a skipped    stage bench; clkgen_timing (skip_kick_max_v);
       M2 and M4 conduct backwards                          cycle leaves both high                         regulation
3      A 90 ns delay chain overlaps the phases    major     Handshake chain from each CLK edge; PUMP        clkgen_timing at tt, ss_cold and ff_hot (order
       at ss_cold; short delays strobe during               latched once a cycle and gating only the       margins, dead times, transfer windows,
       the phase-2 close                                    start of a phase                               doc/clkgen.rst)
4      An open divider foot lets the taps rise    critical  Foot tied to VSS, no enable switch             enlow bench at ff_hot, code 0, 0 uA
       to 2.4 V with EN low                                                                                (thin_oxide_max_v, row thin_oxide_en_low)
5      Cross-coupled well switches let p+/n-well  major     Not fixed in this circuit: the wells use       stage (junction_max_v), startup and regulation
       junctions conduct on every kick edge                 cross-coupled pairs. The forward bias is       (junction_peak_v and one figure a junction);
                                                            printed and listed as unmet                    listed in signoff/pending
6      Ripple budget with nominal CK reaches      major     CK of five 30 um units (9.1 pF)                regulation, ripple_mv at every corner
       87 to 94 mV at ff_hot
7      Capacity budget left out the divider       minor     Budget 26.1 uA at ss_cold                      stage (pump_capacity), regulation
       current                                                                                             (pump_duty_pct, load_headroom)
8      CPU budget does not close                  major     Held-code runs start from .ic near regulation,  every whole-circuit run prints cpu_*_s and
                                                            counted cycles, no sub-ns TMAX                 points_*; CI time in the README
9      Dummy ring around CK doubles the pump      minor     No dummy ring on CK                            not built: the pump layout comes later
       area
10     Efficiency at ff_hot not budgeted          minor     Budget at every corner                         regulation, efficiency_pct at every corner
11     Gate nodes swing below ground; Vgs peaks   minor     No n+ diffusion on a gate node; peak Vsg        stage (vsg_peak_max_v) and startup
       near 5.7 V at start-up                               printed through start-up                       (vsg_peak_v, gate_min_v)
W1     At start-up a falling kick pulls a chain   major     Every pump n-well carries its well-to-         startup (well_substrate_peak_v, one figure a
       node below ground; a well tied to that               substrate junction in the netlist. No well     well), regulation (well_substrate_peak_v)
       node forward biases the substrate, and               sits on a chain node: the clamp wells follow
       the PMOS model has no well diode to show             the higher of their two chain nodes, as the
       it                                                   main wells do
W2     A well switch timed from the kicks has no  major     Not applicable as built: the wells use         regulation at ff_hot (1.98 V, no load, long
       correct instant at 1.98 V, so a junction             cross-coupled pairs, which leave the well      skips), junction figures; stage at ff_hot
       is forward biased through skips                      floating at its peak when neither terminal
                                                            leads by a threshold
=====  =========================================  ========  =============================================  ==============================================
