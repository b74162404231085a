* two subcircuits for the port reader
.subckt first A Y VDD VSS
.ends first
.subckt second A B
+ Y VDD VSS params: w=1
.ends second
