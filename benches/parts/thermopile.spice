* thermopile: 75 kohm in four sections, 0.25 pf to vss at each joint
.subckt thermopile A B VSS rs=75k
r1 A n1 {rs/4}
c1 n1 VSS 0.25p
r2 n1 n2 {rs/4}
c2 n2 VSS 0.25p
r3 n2 n3 {rs/4}
c3 n3 VSS 0.25p
r4 n3 B {rs/4}
c4 B VSS 0.25p
.ends thermopile
