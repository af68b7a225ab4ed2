* ind_q15: lumped inductor with Q = 15 at 60 GHz
* l is the inductance seen at 60 GHz. the metal gives 0.5 ohm per 100 pH at dc,
* and an rl skin branch (corner 13.65 GHz) takes the rest of the loss, so q
* rises from 15 at 60 GHz to about 29 at 120 GHz and the model never adds
* damping above the band.
.subckt ind_q15 A B l=100p
.param kskin=0.2
.param fskin=13.65e9
.param ltotal={l/(1-kskin+kskin/(1+(60e9/fskin)**2))}
Lmain A core {ltotal*(1-kskin)}
Rmetal core skin {5e9*l}
Lskin skin B {ltotal*kskin}
Rskin skin B {6.2832*fskin*ltotal*kskin}
.ends ind_q15
