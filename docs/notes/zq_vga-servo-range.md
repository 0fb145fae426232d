# zq_vga: the DC servo ran out of range once the tail carried its current

**What failed.** For review U4 the path bench's twenty mismatch copies run
with each VGA's switched capacitor as its mean resistance, so that its tail
carries the running current (before, the .op held the clock and the tail
was off). With zq_oscan's fix (docs/notes/zq_oscan-dc-at-vga-input.md) the
copies' vp - vn was within 2 mV, yet their vo sat up to -103 / -135 / -76 mV
from vcan0 at tt / ss / ff (vo_use 0.69 at tt and 0.80 at ff, over the row
path_dc_use's 0.667), and the twenty copies' .op needed gmin stepping at ff
(about 6 CPU minutes). A DC sweep of the nominal VGA at tt (its input
difference -60 to +60 mV, an .op and an .ac at each step) showed the servo
holding vo only for -4 to +9 mV of input: its 1-fin L=1280n sinks (Nca on
the mirror's diode side, Ncb at vcan0 on s) spanned about +2 / -0.2 uA, and
the copies' own offsets (the pair's and the mirror's mismatch times the
pair's gm) ask up to +-4 uA. The note zq_vga-servo-integrator-load.md had
left this unshown.

**Attempts (the bench's mismatch stage and an .ac of the nominal VGA from
1 kHz to 1 GHz, scratch runs of 2026-12-23).**
1. Both sinks 20 fins at L=1280n (4.3 uA at vcan0): vo within +-15 mV, but
   the servo's loop twenty times faster: its high-pass at 300 kHz with
   2.5 dB of peaking at 1 MHz.
2. Nca degenerated (8 or 16 fins at L=160n on 50 k or 33 k), Cint 10 to
   14 pF, Rsl Csl at 2 MHz: range and peaking as before (1.5 to 1.8 %), but
   G at 100 MHz at ss fell 0.3 to 0.4 % (the path gain at band 0 at ss 0.7997
   in a whole bench run): 4.3 uA more through the input mirror (ideal sinks
   of 4.3 uA at d1 and at s on the first design: -0.28 %).
3. Nca sinking out of s and a PMOS source into s from the reference's
   mirror gate pm (3/4 of iref), the servo OTA's inputs swapped: the mirror
   untouched, G equal at tt and ff, -0.26 % at ss, where vo now rested
   +6.7 mV from vcan0 instead of -16.5 (G at ss falls as vo rises: 11.311 to
   11.278 from vo = vcan0 - 32 mV to + 7 mV, a sweep of the servo's
   reference). And with iref at the .op's stopped clock the source was off:
   a start from a stopped clock left vint at the rail and vo +185 mV from
   vcan0 for microseconds (a 165 ns transient at tt).

**Fix.** Nca (16 fins, L=160n, Rca 33 k) sinks out of s; Ncb, a PMOS source
into s, copies a diode fed from nb (Nbn, Nbq: 6 / 5 / 8 uA), so a start from
a stopped clock finds the servo near its running state (vo -31 mV at tt);
the servo OTA's diode has twice its output device's fins, so vo rests 12 to
16 mV below vcan0; Cint 14 pF, Csl 80 fF. G at 100 MHz (an .op and .ac at
the servo's equilibrium) 7.684 / 11.303 / 5.144 at tt / ss / ff against
7.682 / 11.307 / 5.144 before; the servo's high-pass near 10-20 kHz, its
peaking 1.1 to 1.3 %; the copies' vo within -24 to +7 mV.
