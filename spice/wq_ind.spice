* wq_ind — lumped differential tank inductor (model, not drawn): 5 nH p to n, centre tap ct, Q = 10 at 2.44 GHz.
* Halves coupled by coil_k (the macro needs k >= 0.35: datasheet, pins); dl: fractional inductance error.
* k = 0.6, within such spirals' 0.5 to 0.7: common mode resonant near 10 GHz, 1.8 x 2 f_max (k = 0: 5 GHz)
.param coil_k=0.6
.subckt wq_ind p n ct dl=0 k={coil_k}
* halves of 2.5 nH / (1 + k): differential 2 L_h (1 + k) = 5 nH for any k; common mode (both ends to ct)
* L_h (1 - k) / 2 = 1.25 nH (1 - k) / (1 + k). Ideal L and R: the specification defines the coil as this model
L1 p  m1 {2.5n*(1+dl)/(1+k)}
L2 m2 n  {2.5n*(1+dl)/(1+k)}
K1 L1 L2 {k}
* series loss for Q = 10 at 2.44 GHz: R = 2*pi*2.44G*5n/10 = 7.665 ohm, split in two
R1 m1 ct 3.8325
R2 ct m2 3.8325
.ends wq_ind
