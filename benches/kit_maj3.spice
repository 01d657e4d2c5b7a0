* kit_maj3: majority of A, B and C from the kit's gates, X = A B + B C + A C
* Three sg13g2_nand2_1 form the products and one sg13g2_nand3_1 their sum. The energy bench sets it
* beside pfal_maj3, because the kit has no majority gate; the kit's cells come from their extracted netlists.
.subckt kit_maj3 X A B C VDD VSS
xab ab A B VDD VSS sg13g2_nand2_1
xbc bc B C VDD VSS sg13g2_nand2_1
xac ac A C VDD VSS sg13g2_nand2_1
xsum X ab bc ac VDD VSS sg13g2_nand3_1
.ends kit_maj3
