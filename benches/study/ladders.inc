* Two ideal 12-bit R-2R ladders with complementary codes, for the studies

.param code = 0 r = 20k
.param b0 = {floor(code / 1) - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8) - 2 * floor(code / 16)}
.param b4 = {floor(code / 16) - 2 * floor(code / 32)}
.param b5 = {floor(code / 32) - 2 * floor(code / 64)}
.param b6 = {floor(code / 64) - 2 * floor(code / 128)}
.param b7 = {floor(code / 128) - 2 * floor(code / 256)}
.param b8 = {floor(code / 256) - 2 * floor(code / 512)}
.param b9 = {floor(code / 512) - 2 * floor(code / 1024)}
.param b10 = {floor(code / 1024) - 2 * floor(code / 2048)}
.param b11 = {floor(code / 2048) - 2 * floor(code / 4096)}

* Ideal switches. We keep ron at 10 mOhm because a smaller one lets the
* rounding of node voltages show in the weights, and a larger one upsets the
* ratio of the legs to the series resistors.
.model on_high sw(vt = 0.5 vh = 0 ron = 10m roff = 1e15)
.model on_low sw(vt = -0.5 vh = 0 ron = 10m roff = 1e15)

.subckt leg node sel iout vcm
R1 node end {2 * r}
S1 end iout sel 0 on_high
S2 end vcm 0 sel on_low
.ends

.subckt ladder ref iout vcm s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 term
Rs0 n0 n1 {r}
Rs1 n1 n2 {r}
Rs2 n2 n3 {r}
Rs3 n3 n4 {r}
Rs4 n4 n5 {r}
Rs5 n5 n6 {r}
Rs6 n6 n7 {r}
Rs7 n7 n8 {r}
Rs8 n8 n9 {r}
Rs9 n9 n10 {r}
Rs10 n10 ref {r}
X0 n0 s0 iout vcm leg
X1 n1 s1 iout vcm leg
X2 n2 s2 iout vcm leg
X3 n3 s3 iout vcm leg
X4 n4 s4 iout vcm leg
X5 n5 s5 iout vcm leg
X6 n6 s6 iout vcm leg
X7 n7 s7 iout vcm leg
X8 n8 s8 iout vcm leg
X9 n9 s9 iout vcm leg
X10 n10 s10 iout vcm leg
X11 ref s11 iout vcm leg
Xterm n0 term iout vcm leg
.ends

* References
Vrefp vrefp 0 1.05
Vrefm vrefm 0 0.15

* Codes, ladder B complemented
Va0 a0 0 {b0}
Va1 a1 0 {b1}
Va2 a2 0 {b2}
Va3 a3 0 {b3}
Va4 a4 0 {b4}
Va5 a5 0 {b5}
Va6 a6 0 {b6}
Va7 a7 0 {b7}
Va8 a8 0 {b8}
Va9 a9 0 {b9}
Va10 a10 0 {b10}
Va11 a11 0 {b11}
Vb0 b0 0 {1 - b0}
Vb1 b1 0 {1 - b1}
Vb2 b2 0 {1 - b2}
Vb3 b3 0 {1 - b3}
Vb4 b4 0 {1 - b4}
Vb5 b5 0 {1 - b5}
Vb6 b6 0 {1 - b6}
Vb7 b7 0 {1 - b7}
Vb8 b8 0 {1 - b8}
Vb9 b9 0 {1 - b9}
Vb10 b10 0 {1 - b10}
Vb11 b11 0 {1 - b11}
Vta ta 0 0
Vtb tb 0 0

XA vrefp iout vcm a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 ta ladder
XB vrefm iout vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 tb ladder
