* PRBS slice
.include hzser_1.cdl
.include ../hzxor2_1.cdl

* PRBS slice, shifts SI xor FB while LOAD is low and loads P while it is high
.SUBCKT hzprbs_1 SI1 SI2 SO1 SO2 CLK1 CLK2 LOAD1 LOAD2 P1 P2 FB1 FB2 VDD VSS
*.PININFO SI1:I SI2:I SO1:O SO2:O CLK1:I CLK2:I LOAD1:I LOAD2:I P1:I P2:I FB1:I FB2:I VDD:B VSS:B
Xxor SI1 SI2 FB1 FB2 sum1 sum2 VDD VSS hzxor2_1
Xbit sum1 sum2 SO1 SO2 CLK1 CLK2 LOAD1 LOAD2 P1 P2 VDD VSS hzser_1
.ENDS
