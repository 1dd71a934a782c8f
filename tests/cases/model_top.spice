.subckt top A B VSS
x1 A B VSS blk1
x2 A VSS blk2
.ends top
