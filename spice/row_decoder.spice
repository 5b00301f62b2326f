* rionblsram row decoder
.subckt row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 VDD VSS

* predecoder, WLEN gated into PA
Xpredecoder A0 A1 A2 A3 WLEN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS predecoder

* row k takes PA[k mod 4] and PB[k div 4]
Xrow0 PA0 PB0 WL0 VDD VSS row_driver
Xrow1 PA1 PB0 WL1 VDD VSS row_driver
Xrow2 PA2 PB0 WL2 VDD VSS row_driver
Xrow3 PA3 PB0 WL3 VDD VSS row_driver
Xrow4 PA0 PB1 WL4 VDD VSS row_driver
Xrow5 PA1 PB1 WL5 VDD VSS row_driver
Xrow6 PA2 PB1 WL6 VDD VSS row_driver
Xrow7 PA3 PB1 WL7 VDD VSS row_driver
Xrow8 PA0 PB2 WL8 VDD VSS row_driver
Xrow9 PA1 PB2 WL9 VDD VSS row_driver
Xrow10 PA2 PB2 WL10 VDD VSS row_driver
Xrow11 PA3 PB2 WL11 VDD VSS row_driver
Xrow12 PA0 PB3 WL12 VDD VSS row_driver
Xrow13 PA1 PB3 WL13 VDD VSS row_driver
Xrow14 PA2 PB3 WL14 VDD VSS row_driver
Xrow15 PA3 PB3 WL15 VDD VSS row_driver

* predecoded lines, 40 um of Metal2 each along the 16 rows
Cpa0 PA0 VSS 5.8f
Cpa1 PA1 VSS 5.8f
Cpa2 PA2 VSS 5.8f
Cpa3 PA3 VSS 5.8f
Cpb0 PB0 VSS 5.8f
Cpb1 PB1 VSS 5.8f
Cpb2 PB2 VSS 5.8f
Cpb3 PB3 VSS 5.8f

.ends row_decoder
