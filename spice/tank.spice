* Lumped tank inductor, placed outside the drawn core. The PDK has no
* inductor model, so this is the one inductor in the design.

.subckt tank lo_p lo_n ct

* HALF COILS
* Each half is 1.0 nH with Q = 10 at 2.44 GHz, taken as series loss
* R = 2 pi 2.44 GHz 1.0 nH / 10 = 1.53 ohm. Series loss gives a Q that
* rises with frequency, which is close to a spiral over this band.
Lp ct mid_p 1.0n
Rp mid_p lo_p 1.53
Ln ct mid_n 1.0n
Rn mid_n lo_n 1.53

.ends tank
