* rionblsram 16x16 macro

.include column.spice
.include row_decoder.spice

.subckt rionblsram A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ NSEL0 NSEL1 NSEL2 NSEL3 NSEL4 NSEL5 NSEL6 NSEL7 NSEL8 NSEL9 NSEL10 NSEL11 NSEL12 NSEL13 NSEL14 NSEL15
+ WE ASSIST WLEN PRE_N SAE STBY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* row decoder
Xdecoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder

* boost generator, replica row beside the decoder
Xboost WLEN WE ASSIST PRE_N REL BIT_EN RWL VDDP VSS boost_generator

* header, footer drive and standby clamps
Xswitch STBY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL REL STBY_N VDDP VDD VSS power_switch

* columns, column 15 farthest from the decoder
Xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL0 D0 REL BIT_EN SAE Q0 STBY_N VDD VDDP VSS column
Xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL1 D1 REL BIT_EN SAE Q1 STBY_N VDD VDDP VSS column
Xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL2 D2 REL BIT_EN SAE Q2 STBY_N VDD VDDP VSS column
Xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL3 D3 REL BIT_EN SAE Q3 STBY_N VDD VDDP VSS column
Xcol4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL4 D4 REL BIT_EN SAE Q4 STBY_N VDD VDDP VSS column
Xcol5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL5 D5 REL BIT_EN SAE Q5 STBY_N VDD VDDP VSS column
Xcol6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL6 D6 REL BIT_EN SAE Q6 STBY_N VDD VDDP VSS column
Xcol7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL7 D7 REL BIT_EN SAE Q7 STBY_N VDD VDDP VSS column
Xcol8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL8 D8 REL BIT_EN SAE Q8 STBY_N VDD VDDP VSS column
Xcol9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL9 D9 REL BIT_EN SAE Q9 STBY_N VDD VDDP VSS column
Xcol10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL10 D10 REL BIT_EN SAE Q10 STBY_N VDD VDDP VSS column
Xcol11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL11 D11 REL BIT_EN SAE Q11 STBY_N VDD VDDP VSS column
Xcol12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL12 D12 REL BIT_EN SAE Q12 STBY_N VDD VDDP VSS column
Xcol13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL13 D13 REL BIT_EN SAE Q13 STBY_N VDD VDDP VSS column
Xcol14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL14 D14 REL BIT_EN SAE Q14 STBY_N VDD VDDP VSS column
Xcol15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N NSEL15 D15 REL BIT_EN SAE Q15 STBY_N VDD VDDP VSS column

* Every column carries its own share of the row wires, so the level adds none.
.ends
