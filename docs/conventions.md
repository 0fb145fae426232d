# How the cells and benches are written

## Cells (analog/zq_NAME.sp)
- One hand-written subcircuit a file, named as the file, ports in the order of
  the architecture's leaf-cell table. A header comment says what the cell
  does, its first-cut targets and which bench measures them.
- Devices: ASAP7 LVT FinFETs through the BSIM-CMG OSDI model, names starting
  with N:

      Nn1 d g s b nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ why this size

  `sqrt(2/NFIN)` carries the device's own fin count, so the threshold offset
  is 15 mV x sqrt(2/nfin) when a bench sets `mmsig=15m`, and 0 otherwise
  (benches/zq.py sets `mmsig=0`). Each instance draws its own value.
  The reason for each size goes in a `$` comment beside the device.
- Every local (non-port) net carries `Cw_NET NET vss {cwire}` (0.15 fF; the
  wire-load report doubles it).
- Ideal resistors `{R*rfac}`, ideal capacitors `{C*cfac}`: the corners spread
  them by 20 % and 10 %.
- No behavioural source (B, E, F, G, H, A, XSPICE) in analog/. Stand-ins for
  the loop's first closing live in benches/behav/, with the same subcircuit
  name and ports.
- Supplies: the cell's `vdd` port is wired to `vddring` for the four ring
  cells and to the quiet rail `vdd` everywhere else; benches set
  `{vdd}` and `{vddring}` from the corner.
- Parents (zq_ring, zq_rdelay, zq_core) instantiate leaf cells by name and
  include nothing: a deck includes the leaf cells (signoff's netlist in a
  signoff run, analog/ otherwise) and then the parents.

## Shared electrical conventions
| signal | convention |
|---|---|
| nb, pb | gates of the bias unit: `nmos_lvt L=40n nfin=2` sinks 10 uA at nb; `pmos_lvt L=40n nfin=2` sources 10 uA at pb (both saturated, source on the rail). Consumers mirror multiples of these units. |
| vmid | vdd/2, made in zq_core; vctrl and vtrk rest there during band search |
| control window | vctrl from 0.20 V to vdd - 0.20 V |
| vcan0 | idle level of vcan, vdd/2, made in zq_core; ring and replica cells hold vcan at vcan0 |
| band[3:0] | capacitor code of the ring's switched-capacitor bank: band 0 is the fastest band, band 15 the slowest |
| div s1 s0 | 00, 01, 10: divide by 7, 8, 9 (ring / 14, 16, 18 with zq_div2) |
| logic levels | 0 and vdd; bits are static during a run unless a bench steps them |

## Benches
- benches/zq.py is the one runner: it puts the corner header and the cells in
  front of a deck body, runs ngspice with one thread in a folder of its own
  (runs/CORNER/NAME, or under $SIGNOFF_DIR in a signoff run), and raises on
  any error or abort, so a failed run never gives a figure.
- benches/unit/NAME.sp are block-level decks, `python3 benches/unit.py NAME
  --corner tt`. Figures print as `name = number`; transients end with
  `rusage all` so the runner prints ms per time step.
- Transients: trap, 50 steps a cycle of the fastest clock for frequency, 200
  for edge timing; no `.ic` on the ring.
