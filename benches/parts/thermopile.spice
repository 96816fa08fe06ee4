* thermopile: 75 kohm in four sections, 0.25 pf to vss at each joint
* a zero-ohm source keeps 1 mohm per section, since ngspice rejects a zero resistor
.subckt thermopile A B VSS rs=75k
r1 A n1 {max(rs/4, 1m)}
c1 n1 VSS 0.25p
r2 n1 n2 {max(rs/4, 1m)}
c2 n2 VSS 0.25p
r3 n2 n3 {max(rs/4, 1m)}
c3 n3 VSS 0.25p
r4 n3 B {max(rs/4, 1m)}
c4 B VSS 0.25p
.ends thermopile
