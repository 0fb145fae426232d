# zq_vga: the switched-capacitor reference's gain not in proportion to the clock

**What failed.** The first cut of the ring-clocked reference (Delta-Vgs
cell 1 : 8 with L=40n devices of 256 / 2048 fins, its Rp replaced by two
19.7 fF capacitors switched by ckp / ckn through 6-fin switches, tail
sources L=1280n, start-up stack of two) gave G at code 32 of 6.57 at 2 GHz
and 11.58 at 3.9 GHz at tt (a transient with a 1 mV 100 MHz input and a
lock-in fit, runs/dev decks of the working tree): G / f 10 % lower at
3.9 GHz than at 2 GHz, against "in proportion within a few %".

**Cause.** Three parts, each measured with 0 V probes in a copy of the cell
(2 and 6 GHz, tt): the reference's current per GHz fell 6 % (the fixed
start-up current, 0.10 uA, is 2 % of it at 2 GHz; the PMOS mirror's copy
error moved from 4.1 to 2.2 %; DIBL of the L=40n pair made its Delta-Vgs
fall from 57.4 to 56.5 mV as the current rose); the tail's copy of it fell
3.5 % (the L=1280n sources at 0.17 uA a fin left saturation as the tail
node fell); and the input pair's gm / I fell 6.3 % (78 to 117 nA a fin at
L=40n moves 1/(gm/Id) from 27.5 to 28.3 mV, a single-device sweep). The
capacitors and switches alone, with rp held at 56.5 mV, drew a current in
proportion to f within 1.2 % from 1 to 6 GHz.

**Fix.** The reference's pair at L=640n (96 / 768 fins): in moderate
inversion its Delta-Vgs rises with the current (66 to 82 mV from 2 to 6 GHz
at tt), which cancels the input pair's compression and removes its DIBL;
the tail sources and their diode at L=160n with 6- and 8-fin units (lower
Vdsat); the start-up stack of four; 12-fin switches (6 once the capacitors
were halved). G / f at code 32 then read 3.934 / 3.876 / 3.914 per GHz at
2 / 4 / 6 GHz at tt (within 0.8 %), 2.290 / 2.268 / 2.301 at ff, but
3.791 / 3.539 / 2.996 at ss: at ss the compensation falls short (-6.6 %
from 2 to 4 GHz) and at 6 GHz the reference's mirror runs out of headroom
(rp fell). The ring does not exceed 4.83 GHz at ss (osc bench), so the
6 GHz point at ss is outside any band; 2 to 4.5 GHz at ss stays open.

With the final sizes (Csc 9.85 fF, Rf 33 k, 6-fin switches, mirror at
L=80n; docs/notes/zq_vga-corner-spread-density.md) benches/unit/vga_fclk.sp
(one transient, the clock at 2 to 6 GHz, code 32) reads G per GHz within
1.95 % of its mean at tt, 2.7 % at ss (falling 4.2 % from 2 to 6 GHz) and
5.2 % at ff (2 GHz the high one; 1.6 % over 3 to 6 GHz).
