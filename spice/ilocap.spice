* Ilocap top level: bias, clock generator, driver, two integrators, quantizer and CapDAC

.subckt ilocap VDD VSS VCM IBIAS CLK RST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ EXC SNS BS

xbias VDD VSS IBIAS VBP VBPC VBN VBNC bias

xclkgen VDD VSS CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB DRV STRB CLR RSTI RSTIB
+ P1S P1SB P1DS P1DSB clkgen

xdriver VDD VSS DRV BS EXC ZD REF driver

xint1 VDD VSS VCM SNS REF Y1 P1 P1B P2 P2B RSTI RSTIB VBP VBPC VBN VBNC int1

xint2 VDD VSS VCM Y1 SUM P1 P1B P1D P1DB P2 P2B P2D P2DB RSTI RSTIB P1S P1SB P1DS P1DSB
+ VBP VBPC VBN VBNC int2

* BS is one when SUM falls below VCM
xquant VDD VSS VCM SUM STRB CLR BS quant

xcapdac VDD VSS SNS ZD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 capdac

.ends ilocap
