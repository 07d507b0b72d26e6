.subckt cdac_topswitch top vcm s_top vdd vss

* gate buffers, minimum size
xn1 top_b s_top vss vss sg13_lv_nmos w=0.15u l=0.13u
xp1 top_b s_top vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn2 top_on top_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 top_on top_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* switches
* minimum length leaks least: 0.77 nA at fast 70 C with the plate at 0 V, 32 kohm at slow near vcm
xtop top top_on vcm vss sg13_lv_nmos w=1.2u l=0.13u
* the pmos pulls a plate that jumped above vcm back at the start of tracking, where the nmos has only 0.58 V
* of gate drive at slow; l = 0.25 um, because the kit's shortest pmos has the higher threshold (19 against
* 11 kohm at slow near vcm) and leaks 0.9 against 0.16 nA at ff 1.08 V 70 C with the plate at 1 V
xtopp top top_b vcm vdd sg13_lv_pmos w=8u l=0.25u
.ends cdac_topswitch

.subckt cdac top bus vcm s_in s_top b8u_b b8l_b b7u_b b7l_b b6u_b b6l_b b5u_b b5l_b b4u_b b4l_b b3u_b b3l_b b2u_b b2l_b b1u_b b1l_b b0_b vref vdd vss

* input buffers, minimum size
xn1 in_b s_in vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 in_b s_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 in_buf in_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 in_buf in_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* non-overlap
* track = nor(in_b, enable_late) closes the input switches only after the drivers are off,
* drive = nor(in_buf, pass_late) starts the drivers only after the input switches are open
xp5 track_mid in_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp6 track enable_late track_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xn5 track in_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xn6 track enable_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xp7 drive_mid in_buf vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp8 drive pass_late drive_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xn7 drive in_buf vss vss sg13_lv_nmos w=0.3u l=0.13u
xn8 drive pass_late vss vss sg13_lv_nmos w=0.3u l=0.13u

* input switch gates, about 110 fF of l = 0.5 um gates on each
xn9 pass_b track vss vss sg13_lv_nmos w=0.5u l=0.13u
xp9 pass_b track vdd vdd sg13_lv_pmos w=1u l=0.13u
xn10 pass pass_b vss vss sg13_lv_nmos w=1u l=0.13u
xp10 pass pass_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* driver enables, about 20 fF each
xn11 enable_b drive vss vss sg13_lv_nmos w=0.3u l=0.13u
xp11 enable_b drive vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn12 enable enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xp12 enable enable_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* local delays, two l = 3.2 um inverters, 6 ns of non-overlap at tt and 5.5 ns at fast
xnpass1 pass_d1 pass vss vss sg13_lv_nmos w=0.15u l=3.2u
xppass1 pass_d1 pass vdd vdd sg13_lv_pmos w=0.3u l=3.2u
xnpass2 pass_late pass_d1 vss vss sg13_lv_nmos w=0.15u l=3.2u
xppass2 pass_late pass_d1 vdd vdd sg13_lv_pmos w=0.3u l=3.2u
xnenable1 enable_d1 enable vss vss sg13_lv_nmos w=0.15u l=3.2u
xpenable1 enable_d1 enable vdd vdd sg13_lv_pmos w=0.3u l=3.2u
xnenable2 enable_late enable_d1 vss vss sg13_lv_nmos w=0.15u l=3.2u
xpenable2 enable_late enable_d1 vdd vdd sg13_lv_pmos w=0.3u l=3.2u

* top plate switch to vcm
xtopswitch top vcm s_top vdd vss cdac_topswitch

* capacitors: n units of 2 x 2 um (6.3 fF, sigma 0.5 %) are one cap_cmim of area 4n and perimeter 8n um,
* so the same capacitance and mismatch; about 1 um wide, under the kit's 1.14 um minimum, it stands for the
* n drawn units

* bottom plates
* each has a transmission gate to bus (l = 0.5 um, width by weight, so every plate tracks with about 2 ns
* at slow mid-rail) and a clocked inverter from vref and vss (width by weight, under 3 ns at slow), whose
* gates take the complement of the plate's control bit straight from the logic

* 8u, 128 units: tg 3.8 kohm at slow mid-rail, driver 2 and 1 um
x8u top plate8u cap_cmim w=1.00196u l=510.9980u
xns8u plate8u pass bus vss sg13_lv_nmos w=4u l=0.5u
xps8u plate8u pass_b bus vdd sg13_lv_pmos w=4u l=0.5u
xpu8u up8u b8u_b vref vdd sg13_lv_pmos w=2u l=0.13u
xpe8u plate8u enable_b up8u vdd sg13_lv_pmos w=2u l=0.13u
xne8u plate8u enable down8u vss sg13_lv_nmos w=1u l=0.13u
xnd8u down8u b8u_b vss vss sg13_lv_nmos w=1u l=0.13u

* 8l, 128 units: tg 3.8 kohm at slow mid-rail, driver 2 and 1 um
x8l top plate8l cap_cmim w=1.00196u l=510.9980u
xns8l plate8l pass bus vss sg13_lv_nmos w=4u l=0.5u
xps8l plate8l pass_b bus vdd sg13_lv_pmos w=4u l=0.5u
xpu8l up8l b8l_b vref vdd sg13_lv_pmos w=2u l=0.13u
xpe8l plate8l enable_b up8l vdd sg13_lv_pmos w=2u l=0.13u
xne8l plate8l enable down8l vss sg13_lv_nmos w=1u l=0.13u
xnd8l down8l b8l_b vss vss sg13_lv_nmos w=1u l=0.13u

* 7u, 64 units: tg and driver half the msb half's
x7u top plate7u cap_cmim w=1.00394u l=254.9961u
xns7u plate7u pass bus vss sg13_lv_nmos w=2u l=0.5u
xps7u plate7u pass_b bus vdd sg13_lv_pmos w=2u l=0.5u
xpu7u up7u b7u_b vref vdd sg13_lv_pmos w=1u l=0.13u
xpe7u plate7u enable_b up7u vdd sg13_lv_pmos w=1u l=0.13u
xne7u plate7u enable down7u vss sg13_lv_nmos w=0.5u l=0.13u
xnd7u down7u b7u_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* 7l, 64 units: tg and driver half the msb half's
x7l top plate7l cap_cmim w=1.00394u l=254.9961u
xns7l plate7l pass bus vss sg13_lv_nmos w=2u l=0.5u
xps7l plate7l pass_b bus vdd sg13_lv_pmos w=2u l=0.5u
xpu7l up7l b7l_b vref vdd sg13_lv_pmos w=1u l=0.13u
xpe7l plate7l enable_b up7l vdd sg13_lv_pmos w=1u l=0.13u
xne7l plate7l enable down7l vss sg13_lv_nmos w=0.5u l=0.13u
xnd7l down7l b7l_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* 6u, 32 units: a quarter
x6u top plate6u cap_cmim w=1.00794u l=126.9921u
xns6u plate6u pass bus vss sg13_lv_nmos w=1u l=0.5u
xps6u plate6u pass_b bus vdd sg13_lv_pmos w=1u l=0.5u
xpu6u up6u b6u_b vref vdd sg13_lv_pmos w=0.5u l=0.13u
xpe6u plate6u enable_b up6u vdd sg13_lv_pmos w=0.5u l=0.13u
xne6u plate6u enable down6u vss sg13_lv_nmos w=0.3u l=0.13u
xnd6u down6u b6u_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* 6l, 32 units: a quarter
x6l top plate6l cap_cmim w=1.00794u l=126.9921u
xns6l plate6l pass bus vss sg13_lv_nmos w=1u l=0.5u
xps6l plate6l pass_b bus vdd sg13_lv_pmos w=1u l=0.5u
xpu6l up6l b6l_b vref vdd sg13_lv_pmos w=0.5u l=0.13u
xpe6l plate6l enable_b up6l vdd sg13_lv_pmos w=0.5u l=0.13u
xne6l plate6l enable down6l vss sg13_lv_nmos w=0.3u l=0.13u
xnd6l down6l b6l_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* 5u, 16 units: an eighth, nmos driver at minimum
x5u top plate5u cap_cmim w=1.01613u l=62.9839u
xns5u plate5u pass bus vss sg13_lv_nmos w=0.5u l=0.5u
xps5u plate5u pass_b bus vdd sg13_lv_pmos w=0.5u l=0.5u
xpu5u up5u b5u_b vref vdd sg13_lv_pmos w=0.3u l=0.13u
xpe5u plate5u enable_b up5u vdd sg13_lv_pmos w=0.3u l=0.13u
xne5u plate5u enable down5u vss sg13_lv_nmos w=0.15u l=0.13u
xnd5u down5u b5u_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 5l, 16 units: an eighth, nmos driver at minimum
x5l top plate5l cap_cmim w=1.01613u l=62.9839u
xns5l plate5l pass bus vss sg13_lv_nmos w=0.5u l=0.5u
xps5l plate5l pass_b bus vdd sg13_lv_pmos w=0.5u l=0.5u
xpu5l up5l b5l_b vref vdd sg13_lv_pmos w=0.3u l=0.13u
xpe5l plate5l enable_b up5l vdd sg13_lv_pmos w=0.3u l=0.13u
xne5l plate5l enable down5l vss sg13_lv_nmos w=0.15u l=0.13u
xnd5l down5l b5l_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 4u, 8 units: tg 0.3 um, drivers at minimum
x4u top plate4u cap_cmim w=1.03337u l=30.9666u
xns4u plate4u pass bus vss sg13_lv_nmos w=0.3u l=0.5u
xps4u plate4u pass_b bus vdd sg13_lv_pmos w=0.3u l=0.5u
xpu4u up4u b4u_b vref vdd sg13_lv_pmos w=0.15u l=0.13u
xpe4u plate4u enable_b up4u vdd sg13_lv_pmos w=0.15u l=0.13u
xne4u plate4u enable down4u vss sg13_lv_nmos w=0.15u l=0.13u
xnd4u down4u b4u_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 4l, 8 units: tg 0.3 um, drivers at minimum
x4l top plate4l cap_cmim w=1.03337u l=30.9666u
xns4l plate4l pass bus vss sg13_lv_nmos w=0.3u l=0.5u
xps4l plate4l pass_b bus vdd sg13_lv_pmos w=0.3u l=0.5u
xpu4l up4l b4l_b vref vdd sg13_lv_pmos w=0.15u l=0.13u
xpe4l plate4l enable_b up4l vdd sg13_lv_pmos w=0.15u l=0.13u
xne4l plate4l enable down4l vss sg13_lv_nmos w=0.15u l=0.13u
xnd4l down4l b4l_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 3u, 4 units: minimum devices
x3u top plate3u cap_cmim w=1.07180u l=14.9282u
xns3u plate3u pass bus vss sg13_lv_nmos w=0.15u l=0.5u
xps3u plate3u pass_b bus vdd sg13_lv_pmos w=0.15u l=0.5u
xpu3u up3u b3u_b vref vdd sg13_lv_pmos w=0.15u l=0.13u
xpe3u plate3u enable_b up3u vdd sg13_lv_pmos w=0.15u l=0.13u
xne3u plate3u enable down3u vss sg13_lv_nmos w=0.15u l=0.13u
xnd3u down3u b3u_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 3l, 4 units: minimum devices
x3l top plate3l cap_cmim w=1.07180u l=14.9282u
xns3l plate3l pass bus vss sg13_lv_nmos w=0.15u l=0.5u
xps3l plate3l pass_b bus vdd sg13_lv_pmos w=0.15u l=0.5u
xpu3l up3l b3l_b vref vdd sg13_lv_pmos w=0.15u l=0.13u
xpe3l plate3l enable_b up3l vdd sg13_lv_pmos w=0.15u l=0.13u
xne3l plate3l enable down3l vss sg13_lv_nmos w=0.15u l=0.13u
xnd3l down3l b3l_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 2u, 2 units: minimum devices
x2u top plate2u cap_cmim w=1.17157u l=6.8284u
xns2u plate2u pass bus vss sg13_lv_nmos w=0.15u l=0.5u
xps2u plate2u pass_b bus vdd sg13_lv_pmos w=0.15u l=0.5u
xpu2u up2u b2u_b vref vdd sg13_lv_pmos w=0.15u l=0.13u
xpe2u plate2u enable_b up2u vdd sg13_lv_pmos w=0.15u l=0.13u
xne2u plate2u enable down2u vss sg13_lv_nmos w=0.15u l=0.13u
xnd2u down2u b2u_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 2l, 2 units: minimum devices
x2l top plate2l cap_cmim w=1.17157u l=6.8284u
xns2l plate2l pass bus vss sg13_lv_nmos w=0.15u l=0.5u
xps2l plate2l pass_b bus vdd sg13_lv_pmos w=0.15u l=0.5u
xpu2l up2l b2l_b vref vdd sg13_lv_pmos w=0.15u l=0.13u
xpe2l plate2l enable_b up2l vdd sg13_lv_pmos w=0.15u l=0.13u
xne2l plate2l enable down2l vss sg13_lv_nmos w=0.15u l=0.13u
xnd2l down2l b2l_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 1u, 1 unit: minimum devices
x1u top plate1u cap_cmim w=2u l=2u
xns1u plate1u pass bus vss sg13_lv_nmos w=0.15u l=0.5u
xps1u plate1u pass_b bus vdd sg13_lv_pmos w=0.15u l=0.5u
xpu1u up1u b1u_b vref vdd sg13_lv_pmos w=0.15u l=0.13u
xpe1u plate1u enable_b up1u vdd sg13_lv_pmos w=0.15u l=0.13u
xne1u plate1u enable down1u vss sg13_lv_nmos w=0.15u l=0.13u
xnd1u down1u b1u_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 1l, 1 unit: minimum devices
x1l top plate1l cap_cmim w=2u l=2u
xns1l plate1l pass bus vss sg13_lv_nmos w=0.15u l=0.5u
xps1l plate1l pass_b bus vdd sg13_lv_pmos w=0.15u l=0.5u
xpu1l up1l b1l_b vref vdd sg13_lv_pmos w=0.15u l=0.13u
xpe1l plate1l enable_b up1l vdd sg13_lv_pmos w=0.15u l=0.13u
xne1l plate1l enable down1l vss sg13_lv_nmos w=0.15u l=0.13u
xnd1l down1l b1l_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* 0, 1 unit: minimum devices
x0 top plate0 cap_cmim w=2u l=2u
xns0 plate0 pass bus vss sg13_lv_nmos w=0.15u l=0.5u
xps0 plate0 pass_b bus vdd sg13_lv_pmos w=0.15u l=0.5u
xpu0 up0 b0_b vref vdd sg13_lv_pmos w=0.15u l=0.13u
xpe0 plate0 enable_b up0 vdd sg13_lv_pmos w=0.15u l=0.13u
xne0 plate0 enable down0 vss sg13_lv_nmos w=0.15u l=0.13u
xnd0 down0 b0_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* dummy unit, on bus while tracking and at vss while converting
xd top plate_dummy cap_cmim w=2u l=2u
xnsd plate_dummy pass bus vss sg13_lv_nmos w=0.15u l=0.5u
xpsd plate_dummy pass_b bus vdd sg13_lv_pmos w=0.15u l=0.5u
xned plate_dummy enable vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire loads: top plate route over the array, bus, msb plate routes
xw1 top vss cparasitic c=80f
xw2 bus vss cparasitic c=40f
xw3 plate8u vss cparasitic c=40f
xw4 plate8l vss cparasitic c=40f
xw5 plate7u vss cparasitic c=20f
xw6 plate7l vss cparasitic c=20f
.ends cdac
