* Two blocks and a top level, flat, for the model's wiring and device readers.
* The top level adds 3 fF between A and B and 9 fF from B to ground to the
* blocks' own. A to ground is the blocks' alone, and the 2 fF from A to an
* inner net of blk1 is no top-level pair.
.subckt blk1 P Q VSS
X0 Q P VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X1 Q P VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X2 inner P Q Q sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
C0 P Q 1e-15
C1 Q VSS 2e-15
C2 inner VSS 7e-15
.ends blk1
.subckt blk2 R VSS
X0 R R VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
C0 R VSS 4e-15
.ends blk2
.subckt top A B VSS
X0 B A VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 A B 4e-15
C1 B VSS 11e-15
C2 A VSS 4e-15
C3 A x1_inner 2e-15
C4 x1_inner VSS 7e-15
.ends top
