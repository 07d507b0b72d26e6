.subckt latch lp ln clk cen outp outn vdd vss

* input buffers
xclk1n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xclk1p clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclk2n clkd clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclk2p clkd clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcen1n cenb cen vss vss sg13_lv_nmos w=0.3u l=0.13u
xcen1p cenb cen vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* evaluate while clk low and cen high
xevn1 eval clkd vss vss sg13_lv_nmos w=0.3u l=0.13u
xevn2 eval cenb vss vss sg13_lv_nmos w=0.3u l=0.13u
xevp1 evalm clkd vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xevp2 eval cenb evalm vdd sg13_lv_pmos w=1.2u l=0.13u
xrstn reset eval vss vss sg13_lv_nmos w=0.3u l=0.13u
xrstp reset eval vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* integration delay
xid1n id1 eval vss vss sg13_lv_nmos w=0.15u l=1.75u  ; long L sets the 3 ns window
xid1p id1 eval vdd vdd sg13_lv_pmos w=0.3u l=1.75u
xid2n id2 id1 vss vss sg13_lv_nmos w=0.15u l=1.75u
xid2p id2 id1 vdd vdd sg13_lv_pmos w=0.3u l=1.75u
xid3n intend id2 vss vss sg13_lv_nmos w=0.15u l=1.75u
xid3p intend id2 vdd vdd sg13_lv_pmos w=0.3u l=1.75u

* tail on except during integration
xtgn1 tailm eval vss vss sg13_lv_nmos w=0.3u l=0.13u
xtgn2 tailon intend tailm vss sg13_lv_nmos w=0.3u l=0.13u
xtgp1 tailon eval vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtgp2 tailon intend vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* regenerating latch
xreset lp reset ln vss sg13_lv_nmos w=1u l=0.13u  ; well below 1/gm of the pair at slow, so reset does not latch
xlatp lp ln tail vss sg13_lv_nmos w=3u l=0.5u  ; weak inversion at 2 uA, W*L = 1.5 um2 for 1 mV after the pre-gain
xlatn ln lp tail vss sg13_lv_nmos w=3u l=0.5u
xtail tail tailon vss vss sg13_lv_nmos w=3u l=0.13u  ; far below the pair's resistance

* clamps
xclampp lp lp ln vss sg13_lv_nmos w=2u l=0.5u  ; weak inversion, 0.3 V across at the cascode current; wider costs pre-gain
xclampn ln ln lp vss sg13_lv_nmos w=2u l=0.5u

* restoring latch delay
xfd1n fd1 eval vss vss sg13_lv_nmos w=0.15u l=5.6u  ; four stages of long L make about 20 ns
xfd1p fd1 eval vdd vdd sg13_lv_pmos w=0.15u l=2.8u
xfd2n fd2 fd1 vss vss sg13_lv_nmos w=0.15u l=5.6u
xfd2p fd2 fd1 vdd vdd sg13_lv_pmos w=0.15u l=2.8u
xfd3n fd3 fd2 vss vss sg13_lv_nmos w=0.15u l=5.6u
xfd3p fd3 fd2 vdd vdd sg13_lv_pmos w=0.15u l=2.8u
xfd4n fd4 fd3 vss vss sg13_lv_nmos w=0.15u l=5.6u
xfd4p fd4 fd3 vdd vdd sg13_lv_pmos w=0.15u l=2.8u
xfd5n fd5 fd4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfd5p fd5 fd4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfd6n fire fd5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfd6p fire fd5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfgn1 firem eval vss vss sg13_lv_nmos w=0.3u l=0.13u
xfgn2 fireb fire firem vss sg13_lv_nmos w=0.3u l=0.13u
xfgp1 fireb eval vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfgp2 fireb fire vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* restoring latch
xrtail rs fireb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrinp ra lp rs vdd sg13_lv_pmos w=0.5u l=0.13u  ; off while reset, so little load on the latch nodes
xrinn rb ln rs vdd sg13_lv_pmos w=0.5u l=0.13u
xrcpp qa qb ra vdd sg13_lv_pmos w=0.5u l=0.13u
xrcpn qb qa rb vdd sg13_lv_pmos w=0.5u l=0.13u
xrcnp qa qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrcnn qb qa vss vss sg13_lv_nmos w=0.3u l=0.13u
xrrqa qa fireb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrrqb qb fireb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrrra ra fireb vss vss sg13_lv_nmos w=0.15u l=0.13u
xrrrb rb fireb vss vss sg13_lv_nmos w=0.15u l=0.13u

* set and reset, active low
xsan setb qa vss vss sg13_lv_nmos w=0.3u l=0.13u
xsap setb qa vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsbn resetb qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xsbp resetb qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* rs latch
xopn1 outp setb opm vss sg13_lv_nmos w=0.6u l=0.13u
xopn2 opm outn vss vss sg13_lv_nmos w=0.6u l=0.13u
xopp1 outp setb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xopp2 outp outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xonn1 outn resetb onm vss sg13_lv_nmos w=0.6u l=0.13u
xonn2 onm outp vss vss sg13_lv_nmos w=0.6u l=0.13u
xonp1 outn resetb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xonp2 outn outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* wire loads
xwlp lp vss cparasitic c=2f
xwln ln vss cparasitic c=2f
xwtail tail vss cparasitic c=1f
xwoutp outp vss cparasitic c=2f
xwoutn outn vss cparasitic c=2f
* the restoring latch's own nets: estimated wiring on nets that had only minimum devices' capacitance (added while
* chasing 'timestep too small' stops when this latch fires; they did not remove those stops)
xwrs rs vss cparasitic c=0.5f
xwra ra vss cparasitic c=0.5f
xwrb rb vss cparasitic c=0.5f
xwqa qa vss cparasitic c=1f
xwqb qb vss cparasitic c=1f
xwfireb fireb vss cparasitic c=1f
xwsetb setb vss cparasitic c=1f
xwresetb resetb vss cparasitic c=1f
.ends latch
