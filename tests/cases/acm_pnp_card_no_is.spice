* Test input for tests/test_acm.py: the W3p40L3p40 pnp subcircuit with its IS line removed
* (written for the test; the other numbers are those of the kit's card).
.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.model pnp_test pnp level = 1 tref = 30.0
+ bf = 18.7414664 nf = 1.0009 var = 4.3
+ ise = 7.68095e-16 ne = 1.64 eg = 1.125 xti = 5.0 xtb = 1.692
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
