.subckt bootswitch vin vout s_in vdd vss

* local clock buffer, minimum size
xn1 phase_b s_in vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 phase_b s_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 phase phase_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 phase phase_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* discharge trails phase, so the boost path opens before the gate is released and closes before it is pulled down
xn9 discharge phase vss vss sg13_lv_nmos w=0.15u l=0.13u
xp6 discharge phase vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* sampling switch
* 4 um: under 240 ohm over 0 to 1 V at slow with vdd of gate drive.
* Its isolated pwell is tied to lower (vin while on, vss while off), so gate to body never exceeds vdd.
xs vout gate vin lower sg13_lv_nmos w=4u l=0.13u ng=2
* 22 x 22 um, 0.8 pF against about 40 fF on gate and upper: 94 % of vdd reaches the gate
xc upper lower cap_cmim w=22u l=22u

* charge while s_in = 0
* 0.5 um: lower reaches vss within a few ns at turn-off
xn3 lower discharge vss vss sg13_lv_nmos w=0.5u l=0.13u
* small and long: it conducts backwards while gate lags upper on the rise
xp3 upper gate vdd upper sg13_lv_pmos w=0.3u l=0.5u
* guarded gate discharge: the wide guard keeps its source near vdd - vt while the narrow switch below pulls,
* so neither sees more than 1.5 V; the guard's isolated pwell is tied to its source
xn4 gate vdd guard guard sg13_lv_nmos w=2u l=0.13u
xn5 guard discharge vss vss sg13_lv_nmos w=0.15u l=0.13u

* boost while s_in = 1
* short pmos: a long one pulled 4 fC out of gate forming its channel and drove it 0.25 V below vss
xp4 slew pull upper upper sg13_lv_pmos w=0.3u l=0.13u
* 330 squares, about 400 kohm on 20 fF of gate: the gate rises over 17 ns at fast, so vout follows vin
* before the gate reaches vin + vdd; its body sits on the nwell of upper
xr1 slew gate upper rhigh w=0.5u l=150u
* 1 um: lower follows vin only as far as gate allows, which keeps upper - gate below vdd on the rise
xn6 lower gate vin lower sg13_lv_nmos w=1u l=0.13u
* minimum size, pull follows lower while on and vdd while off
xn7 pull gate lower lower sg13_lv_nmos w=0.3u l=0.13u
xn8 pull phase lower vss sg13_lv_nmos w=0.3u l=0.13u
xp5 pull phase vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* wire and isolation loads
xw1 gate vss cparasitic c=3f
xw2 upper vss cparasitic c=10f
xw3 lower vss cparasitic c=20f
.ends bootswitch
