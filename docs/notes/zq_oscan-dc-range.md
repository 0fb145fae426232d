# zq_oscan: DC range short, then lost to a loaded reference

**What failed.** (1) With the DC current supplied by a degenerated NMOS pair
(20 uA tails, Rd = 5 k), a DC operating-point sweep of the canc_ac circuit
nulled 10 uA per side at tt but not 15 uA: the integrator output c hit its
floor (0.14-0.16 V) and the TIA output went to 0.5 V (runs/tt/canc_ac,
runs/ss/canc_ac). (2) After replacing the pair by resistors from c and from
the ladder midpoint m, the TIA's output difference sat at 8 / -5 / 18 mV at
tt / ss / ff with no input, and the range collapsed to 0-10 uA.

**Cause.** (1) The pair's sources sat near 0.1 V, so the tails ran out of
headroom before the pair could steer much current. (2a) The resistor from m
to the TIA input pulled m (a 60 k ladder node) to the input's voltage, so
the integrator's reference was no longer the outputs' common mode. (2b) The
five-transistor OTA drove the resistor directly; loaded, its gain fell to
about 5 and it could source only its tail current.

**Fix.** One resistor Rbp (6 k) from c into ip only (no second resistor on
m), and a second stage (PMOS common source, 30 uA sink) after the OTA. Now
the residual output difference is -0.15 / -0.36 / -0.08 mV and canc_ac prints
a DC range of +20 / -40 uA at tt, +-20 uA at ss, +20 / -50 uA at ff
(differential, final design). At ss +-20 uA is about +-7 % of the mixer's full scale
(2 I0eff = 275 uA), i.e. a replica within about +-6 degrees of quadrature.
