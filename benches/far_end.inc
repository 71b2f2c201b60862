* ------------------------------------------------------------------------------
* far_end.inc  Output pads, lines and far-end loads
* ------------------------------------------------------------------------------

* pads
cpp   outp  0 0.15p
cpn   outn  0 0.15p

* 50 ohm, 200 ps lines
xlp   outp  farp line50
xln   outn  farn line50

* far-end loads to VDD
rfp   farp  vdd 50
rfn   farn  vdd 50

* five LC sections, cut-off near 8 GHz; ngspice's lossless line stalled the
* time step against the pattern's breakpoints
.subckt line50 near far
l1    near  n1   2n
c1    n1    0    0.8p
l2    n1    n2   2n
c2    n2    0    0.8p
l3    n2    n3   2n
c3    n3    0    0.8p
l4    n3    n4   2n
c4    n4    0    0.8p
l5    n4    far  2n
c5    far   0    0.8p
.ends line50
