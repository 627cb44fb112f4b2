* hueboostpump top level: instances only

.subckt hueboostpump VLCD VDD VSS VREF CLK EN TRIM3 TRIM2 TRIM1 TRIM0 READY
xclkgen VDD VSS CLK EN PUMP STRB CKREG K1 K2 K3 K4 KAN KBN WAN WBN OFF ON clkgen
xauxpump VDD VSS KAN KBN N1 N2 N3 N4 VLCD G1 G2 G3 G4 G5 ON OFF auxpump
xmainpump VDD VSS K1 K2 K3 K4 G1 G2 G3 G4 G5 N1 N2 N3 N4 VLCD WAN WBN OFF mainpump
xdivider VLCD VSS VDD TRIM3 TRIM2 TRIM1 TRIM0 VFB divider
xcomparator VDD VSS STRB VREF VFB LOW comparator
xskip CKREG EN LOW PUMP READY VDD VSS skip_ctrl
.ends hueboostpump
