* ----------------------------------------------------------------------------
* osc.sp    Oscillator: core, capacitor bank and coil
* ----------------------------------------------------------------------------

.subckt osc tp tn vctrl b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14
+ b15 ibias pd vdd vss

* The coil centre tap is left open. The complementary pair sets the tank
* common mode and no current flows through the tap.
xcoil  tp tn ct coil
xcore  tp tn vctrl ibias pd vdd vss vco
* off plates' level from vdd
xbank  tp tn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 vdd vss bank

.ends osc
