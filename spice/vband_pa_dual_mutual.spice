* vband_pa_dual_mutual: the mutual inductance between each inductor of channel A and its counterpart in
* channel B, for a die instantiated as XDUT with the top-level parameters spacing and mutual (1 in every
* row, 0 to read the crosstalk without this path); K from dual_k in
* dual_coupling.spice (dipole coupling of two coplanar spirals side by side, spacing + 250 um apart)
* Each l is the network's own inductor value, which tests/test_dual_coupling.py holds to the network files.
* Other pairs (an inductor and a neighbour of its counterpart) are farther apart and left out.
KIN_SHUNT l.xdut.xa.xmin.xlshunt.lmain l.xdut.xb.xmin.xlshunt.lmain {mutual*dual_k(120p, spacing)}
K12_COLLECTOR l.xdut.xa.xm12.xlcollector.lmain l.xdut.xb.xm12.xlcollector.lmain {mutual*dual_k(64.5p, spacing)}
K12_FEED l.xdut.xa.xm12.xlfeed.lmain l.xdut.xb.xm12.xlfeed.lmain {mutual*dual_k(100p, spacing)}
K12_BASE l.xdut.xa.xm12.xlbase.lmain l.xdut.xb.xm12.xlbase.lmain {mutual*dual_k(529p, spacing)}
K12_TRAP l.xdut.xa.xm12.xltrap.lmain l.xdut.xb.xm12.xltrap.lmain {mutual*dual_k(100p, spacing)}
K23_COLLECTOR l.xdut.xa.xm23.xlcollector.lmain l.xdut.xb.xm23.xlcollector.lmain {mutual*dual_k(382p, spacing)}
K23_FEED l.xdut.xa.xm23.xlfeed.lmain l.xdut.xb.xm23.xlfeed.lmain {mutual*dual_k(100p, spacing)}
K23_BASE l.xdut.xa.xm23.xlbase.lmain l.xdut.xb.xm23.xlbase.lmain {mutual*dual_k(600p, spacing)}
K23_TRAP l.xdut.xa.xm23.xltrap.lmain l.xdut.xb.xm23.xltrap.lmain {mutual*dual_k(150p, spacing)}
KOUT_COLLECTOR l.xdut.xa.xmout.xlcollector.lmain l.xdut.xb.xmout.xlcollector.lmain {mutual*dual_k(411p, spacing)}
KOUT_FEED l.xdut.xa.xmout.xlfeed.lmain l.xdut.xb.xmout.xlfeed.lmain {mutual*dual_k(100p, spacing)}
KOUT_SHUNT l.xdut.xa.xmout.xlshunt.lmain l.xdut.xb.xmout.xlshunt.lmain {mutual*dual_k(127p, spacing)}
KOUT_TRAP l.xdut.xa.xmout.xltrap.lmain l.xdut.xb.xmout.xltrap.lmain {mutual*dual_k(200p, spacing)}
