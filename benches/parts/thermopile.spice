* thermopile: 75 kohm in four sections, 0.25 pf to vss at each joint
* a zero-ohm source keeps 1 ohm per section: ngspice rejects a zero resistor, and 1 mohm against the extracted
* input wiring stalled the time step before the clock started
.subckt thermopile A B VSS rs=75k
r1 A n1 {max(rs/4, 1)}
c1 n1 VSS 0.25p
r2 n1 n2 {max(rs/4, 1)}
c2 n2 VSS 0.25p
r3 n2 n3 {max(rs/4, 1)}
c3 n3 VSS 0.25p
r4 n3 B {max(rs/4, 1)}
c4 B VSS 0.25p
.ends thermopile
