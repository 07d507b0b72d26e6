.subckt preamp inp inn vtrp vtrn lp ln ibias vdd vss

* bias reference: the diode on the pin, the mirror gates on nbias
xref ibias ibias vss vss sg13_lv_nmos w=20u l=4u ng=5  ; five 2 uA units for 10 uA, long L against drain-voltage pull
xtaili taili nbias vss vss sg13_lv_nmos w=12u l=4u ng=3  ; 6 uA, weak inversion keeps 0.15 V headroom at slow
xtailc tailc nbias vss vss sg13_lv_nmos w=12u l=4u ng=3  ; same units as the input tail
xmfold nfold nbias vss vss sg13_lv_nmos w=3.8u l=4u  ; 2 uA, narrowed for its higher drain voltage
xmcasc ncasc nbias vss vss sg13_lv_nmos w=2u l=4u  ; 1 uA into the cascode diode

* folding and cascode bias
xdfold nfold nfold vdd vdd sg13_lv_pmos w=2u l=2u  ; quarter of a folding source
xdcasc ncasc ncasc vdd vdd sg13_lv_pmos w=0.5u l=5u  ; strong inversion, sets the folding node 0.3 V below vdd

* bias decoupling: the latch's full swing couples through the cascode gates, and a shared bias node would pass it
* from one side to the other
xcdcasc ncasc vdd cap_cmim w=10u l=10u  ; 0.15 pF, a few times the two cascodes' gate capacitance
xcdfold nfold vdd cap_cmim w=10u l=10u  ; 0.15 pF on the folding gates for the same reason
* the mirror gates sit behind an RC filter, so the tails' kicks at each clock edge stay off the bias pin and its
* diode, and the diode's noise above a few MHz stays off the tails
xrbias ibias nbias vss rhigh w=0.5u l=18u  ; about 60 kohm at 1.6 kohm a square, carries no DC current
xcdbias nbias vss cap_cmim w=18u l=18u  ; 0.5 pF: a 30 ns filter, short next to one 208 ns clock phase

* input pair
xinp sp inp taili vss sg13_lv_nmos w=16u l=0.5u ng=4  ; weak inversion, W*L = 8 um2 for 1.4 mV sigma, short L for gm/Id 28
xinn sn inn taili vss sg13_lv_nmos w=16u l=0.5u ng=4

* correction pair
xcorp sp vtrp tailc vss sg13_lv_nmos w=16u l=0.5u ng=4  ; replica of the input pair
xcorn sn vtrn tailc vss sg13_lv_nmos w=16u l=0.5u ng=4

* trim-side neutralisation
xneutp sn vtrp sn vss sg13_lv_nmos w=8u l=0.5u ng=2  ; off, overlap equals the correction device's Cgd, so a summing-node swing reaches vtrp and vtrn alike
xneutn sp vtrn sp vss sg13_lv_nmos w=8u l=0.5u ng=2

* folding sources
xfoldp sp nfold vdd vdd sg13_lv_pmos w=8u l=2u ng=4  ; 8 uA at gm/Id 8, long L for matching
xfoldn sn nfold vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* cascodes
xcascp lp ncasc sp vdd sg13_lv_pmos w=4u l=0.5u  ; weak inversion at 2 uA, small drain on the latch node
xcascn ln ncasc sn vdd sg13_lv_pmos w=4u l=0.5u

* anti-collapse clamps
xclampp vdd vdd sp vss sg13_lv_nmos w=0.5u l=4u  ; off at the folding level, feeds a collapsing summing node
xclampn vdd vdd sn vss sg13_lv_nmos w=0.5u l=4u

* summing-node filter
xcsump sp vdd cap_cmim w=14u l=14u  ; 0.3 pF puts the summing pole near 25 MHz, below the integration window's bandwidth
xcsumn sn vdd cap_cmim w=14u l=14u
.ends preamp
