* The top plates follow a PWL in place of the converter blocks. It holds each
* read value for 10 ns around its read time, with g1 = 2 and g2 = -1 exactly
* at both parities. xfilt.xmfbp keeps the name of the drive switch whose gds
* the deck reads.

vsup   vdd   0  {vdd}
vtn    topn  0  0
vtp    topp  0  pwl(0 0
+   {ta+125n}  0.10 {ta+135n}  0.10 {ta+230n}  0.20 {ta+240n}  0.20
+   {ta+325n}  0.15 {ta+335n}  0.15 {ta+430n}  0.20 {ta+440n}  0.20
+   {tb+125n}  0.10 {tb+135n}  0.10 {tb+230n}  0.20 {tb+240n}  0.20
+   {tb+325n}  0.15 {tb+335n}  0.15 {tb+430n}  0.20 {tb+440n}  0.20
+   {tc+125n} -0.10 {tc+135n} -0.10 {tc+230n} -0.20 {tc+240n} -0.20
+   {tc+325n} -0.15 {tc+335n} -0.15 {tc+430n} -0.20 {tc+440n} -0.20
+   {td+125n} -0.10 {td+135n} -0.10 {td+230n} -0.20 {td+240n} -0.20
+   {td+325n} -0.15 {td+335n} -0.15 {td+430n} -0.20 {td+440n} -0.20)

xfilt  vdd  topn  drive_switch

.subckt drive_switch gate drain
xmfbp  drain  gate  0  0  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends drive_switch
