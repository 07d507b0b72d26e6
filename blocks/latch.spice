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

* integration window: precharged in reset, discharged once either latch node has risen
xwinpre window eval vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; outdrives the sense pair, so reset always restarts
xwinsp window lp vss vss sg13_lv_nmos w=0.5u l=1.5u  ; trips early enough that the higher node keeps 0.1 V under its cascode up to 100 mV of input, with the drawn window node
xwinsn window ln vss vss sg13_lv_nmos w=0.5u l=1.5u

* tail off from eval until the window closes
xtgn1 tailm eval vss vss sg13_lv_nmos w=0.3u l=0.13u
xtgn2 tailon window tailm vss sg13_lv_nmos w=0.3u l=0.13u
xtgp1 tailon eval vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtgp2 tailon window vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* reset while the tail is on and the window open, so it opens only after the tail is off
xrgn1 resetm tailon vss vss sg13_lv_nmos w=0.3u l=0.13u
xrgn2 resetb window resetm vss sg13_lv_nmos w=0.3u l=0.13u
xrgp1 resetb tailon vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrgp2 resetb window vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrstn reset resetb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrstp reset resetb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* regenerating latch
xreset lp reset ln vss sg13_lv_nmos w=1u l=0.13u  ; well below 1/gm of the pair at slow, so reset does not latch
xlatp lp ln tail vss sg13_lv_nmos w=3u l=0.5u  ; weak inversion at 2 uA, W*L = 1.5 um2 for 1 mV after the pre-gain
xlatn ln lp tail vss sg13_lv_nmos w=3u l=0.5u
xtail tail tailon vss vss sg13_lv_nmos w=3u l=0.13u  ; far below the pair's resistance

* regeneration help, on only while the window is closed
xhtail htail window vdd vdd sg13_lv_pmos w=0.3u l=2u  ; about 1 uA, limits the pair's current into the clamps
xhelpp lp ln htail vdd sg13_lv_pmos w=0.3u l=0.13u  ; adds gm for little capacitance
xhelpn ln lp htail vdd sg13_lv_pmos w=0.3u l=0.13u

* clamps
xclampp lp lp ln vss sg13_lv_nmos w=2u l=0.5u  ; weak inversion, 0.3 V across at the cascode current; wider costs pre-gain
xclampn ln ln lp vss sg13_lv_nmos w=2u l=0.5u

* restoring latch delay, both edges
xfd1n fd1 eval vss vss sg13_lv_nmos w=0.15u l=5.6u  ; four stages of long L make about 20 ns
xfd1p fd1 eval vdd vdd sg13_lv_pmos w=0.15u l=2.8u
xfd2n fd2 fd1 vss vss sg13_lv_nmos w=0.15u l=5.6u
xfd2p fd2 fd1 vdd vdd sg13_lv_pmos w=0.15u l=2.8u
xfd3n fd3 fd2 vss vss sg13_lv_nmos w=0.15u l=5.6u
xfd3p fd3 fd2 vdd vdd sg13_lv_pmos w=0.15u l=2.8u
xfd4n fd4 fd3 vss vss sg13_lv_nmos w=0.15u l=5.6u
xfd4p fd4 fd3 vdd vdd sg13_lv_pmos w=0.15u l=2.8u
xfd5n fireb fd4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfd5p fireb fd4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* restoring latch: fires 20 ns into eval and holds its decision 20 ns past the end of eval, so the rising clock
* edge that registers it never races its reset
xrtail rs fireb vdd vdd sg13_lv_pmos w=0.5u l=1u  ; long, so the restoring latch fires over a few ns; it has 180 ns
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
xrrrs rs fireb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; tail node defined in reset too

* rs latch of nor gates: set by qa, reset by qb, which are never both high, so it holds through the next reset;
* cen low forces outp high, so no run starts it balanced
xsp1 outp_m qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsp2 outp outn outp_m vdd sg13_lv_pmos w=0.6u l=0.13u
xsn1 outp qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xsn2 outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp1 outn_m1 qa vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xrp2 outn_m2 outp outn_m1 vdd sg13_lv_pmos w=0.9u l=0.13u
xrp3 outn cenb outn_m2 vdd sg13_lv_pmos w=0.9u l=0.13u
xrn1 outn qa vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn2 outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn3 outn cenb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends latch
