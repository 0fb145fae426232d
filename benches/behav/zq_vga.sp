* zq_vga, behavioural stand-in: vcan = vcan0 + en x (16 code/63) (inp - inn).
.subckt zq_vga vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb
Bc code vss V=(v(g0)>0.35)+2*(v(g1)>0.35)+4*(v(g2)>0.35)+8*(v(g3)>0.35)+16*(v(g4)>0.35)+32*(v(g5)>0.35)
Bv vcan vss V=v(vcan0)+(v(en)>0.35)*16*v(code)/63*(v(inp)-v(inn))
.ends
