* ---------------------------------------------------------------------------
* core.spice  Ports of a small block for the LEF pin check
* ---------------------------------------------------------------------------

.subckt core vdd vss in out
+ en
R1 in out 1k
.ends core
