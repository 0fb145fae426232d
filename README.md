# zapquadclock

zapquadclock is a quadrature clock generator IP for the PHY of a wide
stacked-memory interface, on ASAP7 low-threshold FinFETs (pre-layout, on the
kit's predictive models) at 0.7 V +-5 %, 0 to 105 C. A charge-pump ring PLL
multiplies a 250 MHz reference by 14, 16 or 18 (3.5, 4.0 or 4.5 GHz); a
feed-forward delay-discriminator path measures the ring's fast frequency
error (supply noise from the logic die), integrates it to phase and cancels
it in delay cells after the ring; I/Q buffers with duty and skew trim,
detectors and comparators deliver I, Ib, Q, Qb to the PHY's receivers.

## Block diagram

```
  quiet rail vdd                                               ring rail vddring
  ref --> PFD --> CP --vctrl--> LPF ---------------------------> RING (4 x DCELL)
           |  \    ^ dum          | vctrl_f      TRK --vtrk-->    p0  p1  p2  p3
           |   \  CPAMP           |                               |   |   |   |
        LOCKWIN \                 +--> RDELAY (tap buffer,  <-----|---+   |   |
           |     \                     2 x DCELL m=4, ~T/4)       |       |   |
           v      \                       |tap    |delayed        |       |   |
         inwin     \                      +-> MIXER <-+           |       |   |
                    \                         | current           |       |   |
                     \                  TIA (C feedback) <- OSCAN |       |   |
                      \                       | phase             |       |   |
                       \                VGA (gain code, enable)   |       |   |
                        \                     | vcan              |       |   |
                         \         DCELL_I <--+--> DCELL_Q <------|-------+   |
                          \           |               |           |           |
                           \       IQBUF_I         IQBUF_Q        |     DCELL (divider buffer)
                            \     ck_i ck_ib      ck_q ck_qb      |           |
                             \       \___ XORPD, DUTYDET          |         DIV2
                              \            -> SACOMP x 2 -> logic |           |
                               +------------------ fb <---------- DIV789 <---+
  BIAS (constant gm) feeds every block; the logic (not built yet) drives band,
  divider ratio, hold, pump enable, gain code, trims and comparator clocks.
```

Every ring stage drives exactly one delay-cell input (I cell, tap buffer, Q
cell, divider buffer), so the four stage loads are equal. The leaf cells are
in analog/, one hand-written subcircuit each; zq_ring, zq_rdelay and zq_core
are the parents.

## Results

RESULTS_TABLE

## Commands

On a fresh machine of this kind (ngspice 45, the ASAP7 kit under $PDK_ROOT,
and `signoff` on the PATH), these two commands do all the set-up they need:

    make lock     # the main job: the transistor loop at tt, writes docs/plots/lock_tt.png
    make test     # pytest, then `signoff run`, then the pending list

`make sim BENCH=osc CORNER=ss` runs one bench at one corner through
`signoff sim`; `make plots` redraws the tuning curves at tt.

## Sign-off

The project needs the machine's `signoff` command: `make test` runs
`signoff run signoff/zapquadclock.toml`, whose last line is the verdict.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every row that
failed is on signoff/pending, with its reason; `make test` accepts PASS or
OPEN and fails on anything else. The locked limits
(signoff/zapquadclock.limits.toml) are the specification's, copied from the
project's lock; signoff/zapquadclock.toml lists the cells and benches.

## Layout of the repository

- analog/: the eighteen leaf cells and the parents zq_ring, zq_rdelay, zq_core
- benches/: zq.py (the ngspice runner), osc.py and loop.py (signoff's
  benches), measure.py (edge times, frequency, jitter, duty, quadrature),
  unit/ (block-level decks, `python3 benches/unit.py NAME --corner tt`),
  behav/ (behavioural stand-ins of every block, for the loop's first closing)
- signoff/: the configuration, the locked limits and the pending list
- tests/: pytest (measurement code on synthetic cases in tests/cases/, the
  netlist rules of every listed cell)
- docs/: conventions.md, design-review.md (the review table), datasheet.md,
  notes/ (each design failure with its cause and fix), plots/

Reference for the technique: S. Min, "A 5 GHz Ring-Oscillator PLL with
Active Delay-Discriminator Phase Noise Cancellation Loop", doctoral
dissertation, Arizona State University, 2011, chapter 3.
