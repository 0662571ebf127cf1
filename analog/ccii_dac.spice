.subckt ccii_dac VDD VSS IDAC Z D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5

* reference diode, 16 units
xref01a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ same units as the sources so the 8 ua sets 0.5 ua each
xref01b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref02a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref02b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref03a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref03b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref04a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref04b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref05a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref05b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref06a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref06b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref07a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref07b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref08a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref08b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref09a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref09b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref10a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref10b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref11a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref11b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref12a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref12b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref13a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref13b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref14a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref14b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref15a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref15b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref16a ref_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xref16b IDAC IDAC ref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78

* bit 0, 1 unit
* each unit is two l=8 devices in series. a longer unit would take XMS4C in the bias below 150 mv of margin at ss
xsrc0_01a mid0 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ gm/id 3.3 at 0.5 ua, 25.6 um2 a unit for 0.14 % on bit 5
xsrc0_01b tail0 IDAC mid0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78

* bit 1, 2 units
xsrc1_01a mid1 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc1_01b tail1 IDAC mid1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc1_02a mid1 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc1_02b tail1 IDAC mid1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78

* bit 2, 4 units
xsrc2_01a mid2 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc2_01b tail2 IDAC mid2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc2_02a mid2 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc2_02b tail2 IDAC mid2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc2_03a mid2 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc2_03b tail2 IDAC mid2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc2_04a mid2 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc2_04b tail2 IDAC mid2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78

* bit 3, 8 units
xsrc3_01a mid3 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_01b tail3 IDAC mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_02a mid3 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_02b tail3 IDAC mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_03a mid3 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_03b tail3 IDAC mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_04a mid3 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_04b tail3 IDAC mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_05a mid3 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_05b tail3 IDAC mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_06a mid3 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_06b tail3 IDAC mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_07a mid3 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_07b tail3 IDAC mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_08a mid3 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc3_08b tail3 IDAC mid3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78

* bit 4, 16 units
xsrc4_01a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_01b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_02a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_02b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_03a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_03b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_04a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_04b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_05a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_05b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_06a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_06b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_07a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_07b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_08a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_08b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_09a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_09b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_10a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_10b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_11a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_11b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_12a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_12b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_13a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_13b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_14a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_14b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_15a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_15b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_16a mid4 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc4_16b tail4 IDAC mid4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78

* bit 5, 32 units
xsrc5_01a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_01b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_02a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_02b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_03a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_03b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_04a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_04b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_05a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_05b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_06a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_06b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_07a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_07b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_08a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_08b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_09a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_09b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_10a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_10b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_11a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_11b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_12a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_12b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_13a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_13b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_14a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_14b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_15a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_15b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_16a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_16b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_17a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_17b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_18a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_18b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_19a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_19b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_20a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_20b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_21a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_21b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_22a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_22b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_23a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_23b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_24a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_24b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_25a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_25b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_26a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_26b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_27a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_27b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_28a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_28b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_29a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_29b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_30a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_30b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_31a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_31b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_32a mid5 IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xsrc5_32b tail5 IDAC mid5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78

* steering pairs
* keep the wells at VDD. the body effect then holds the on switch saturated as the cascode of its bit, and a well at the tail would forward-bias the z drain at ff, 85 c
xon0 Z DB0 tail0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 1 ua/um in every bit
xoff0 VSS D0 tail0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xon1 Z DB1 tail1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1 VSS D1 tail1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2 Z DB2 tail2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff2 VSS D2 tail2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon3 Z DB3 tail3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff3 VSS D3 tail3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon4 Z DB4 tail4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff4 VSS D4 tail4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xon5 Z DB5 tail5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoff5 VSS D5 tail5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sink reference, 8 units
xcopy1a copy_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ 4 ua, a quarter of the sink, trading noise into z for supply current
xcopy1b copy_tail IDAC copy_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy2a copy_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy2b copy_tail IDAC copy_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy3a copy_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy3b copy_tail IDAC copy_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy4a copy_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy4b copy_tail IDAC copy_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy5a copy_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy5b copy_tail IDAC copy_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy6a copy_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy6b copy_tail IDAC copy_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy7a copy_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy7b copy_tail IDAC copy_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy8a copy_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy8b copy_tail IDAC copy_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcopy_on vbn VSS copy_tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of an on switch at 1 ua/um, holds copy_tail at the tail voltage of the bits

* sink input, cascoded diode
xnin_c vbn vbnc nin VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnin1 nin vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 2 ua unit at gm/id 5, l=12 for matching to the sink
xnin2 nin vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78

* fixed 16 ua sink
xsink_c Z vbnc nsink VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same density as xnin_c, so nsink sits at nin
xsink1 nsink vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78
xsink2 nsink vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78
xsink3 nsink vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78
xsink4 nsink vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78
xsink5 nsink vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78
xsink6 nsink vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78
xsink7 nsink vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78
xsink8 nsink vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=12 ad=1.04 as=1.04 pd=7.78 ps=7.78

* cascode gate
xcas_pa cas_mid IDAC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ one unit, 0.5 ua
xcas_pb vbnc IDAC cas_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcas_nb vbnc vbnc cas_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcas_na1 cas_low vbnc cas_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four weak devices in triode set the sink drains near 0.45 v
xcas_na2 cas_n2 vbnc cas_n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcas_na3 cas_n3 vbnc cas_n4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcas_na4 cas_n4 vbnc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
cw_idac IDAC VSS 60f
cw_z Z VSS 25f
cw_vbn vbn VSS 15f
cw_vbnc vbnc VSS 15f
cw_tail0 tail0 VSS 3f
cw_tail1 tail1 VSS 3f
cw_tail2 tail2 VSS 4f
cw_tail3 tail3 VSS 5f
cw_tail4 tail4 VSS 8f
cw_tail5 tail5 VSS 12f
.ends ccii_dac
