* coil: centre-tapped differential inductor of the lo_synth oscillator, as a pi model.
* It stays outside every cell (a coil is not drawn in this release); the deck that uses the vco
* instantiates it between tank_p (a), tank_n (b) and vdd (ct).
*
*   a --Lh--Rh-- ct --Lh--Rh-- b      Lh = L_diff/2, no coupling term: L_diff = 2 Lh = 1 nH
*   |                          |
*  Cox                        Cox      oxide under the winding, half of it at each port
*   |                          |
*  Rsub||Csub                Rsub||Csub to the substrate contact (node 0)
*
* Values and their reasons:
*   L_diff = 1.0 nH : about 4 pF differential tank for 2.94 GHz, a coil of about 200 um outer
*                     diameter on the top metal; a tank that size keeps the bank in few cmim units.
*   R_series total = 2 pi f L / Q = 2 pi 2.94 GHz 1 nH / 10 = 1.847 Ohm, so Q = 10 at 2.94 GHz
*                     (specification: coil modelled as a pi network with Q of 10); 0.924 Ohm a half.
*   Cox = 50 fF a port: winding of about 200 um x 10 um x 2 turns over about 8 um of oxide
*                     (about 5 aF/um2 in all), split half to each port.
*   Rsub = 400 Ohm, Csub = 10 fF a port: lightly doped substrate under the coil. Their loss, seen
*                     at the port at 2.94 GHz, is about 2.3 kOhm a side, under 10 % of the tank's
*                     conductance, so Q of the coil stays about 10.
.subckt coil a b ct
lha a  ma  0.5n       ; half of L_diff = 1 nH
rha ma ct  0.9235     ; half of 1.847 Ohm: Q = 10 at 2.94 GHz
lhb b  mb  0.5n       ; other half
rhb mb ct  0.9235
coxa a  sa  50f       ; winding oxide, half at port a
rsa  sa 0   400       ; substrate spreading resistance under the port
csa  sa 0   10f       ; substrate capacitance under the port
coxb b  sb  50f
rsb  sb 0   400
csb  sb 0   10f
.ends coil
