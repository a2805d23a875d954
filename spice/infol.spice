.subckt infol iin out vref ib vdd vss

* BIAS DIODE
* Every NMOS copy is four w=0.5u l=8u units in series, like the diode. Even so the
* diode sits at only 40 mV at ff 70 C and 0.875 nA, in triode, and every copy runs
* about 40% above I_fb there. Ratios between the copies still hold.
xd1 ib ib ib1 vss sg13_lv_nmos w=1u l=8u ng=2           ; two legs, I_fb
xd2 ib1 ib ib2 vss sg13_lv_nmos w=1u l=8u ng=2
xd3 ib2 ib ib3 vss sg13_lv_nmos w=1u l=8u ng=2
xd4 ib3 ib vss vss sg13_lv_nmos w=1u l=8u ng=2

* FOLD SINK
xf1 fold ib fold1 vss sg13_lv_nmos w=2u l=8u ng=4       ; four legs, 2 I_fb
xf2 fold1 ib fold2 vss sg13_lv_nmos w=2u l=8u ng=4
xf3 fold2 ib fold3 vss sg13_lv_nmos w=2u l=8u ng=4
xf4 fold3 ib vss vss sg13_lv_nmos w=2u l=8u ng=4

* AMPLIFIER LOAD SINK
xs1 drive ib drive1 vss sg13_lv_nmos w=1u l=8u ng=2     ; two legs, I_fb
xs2 drive1 ib drive2 vss sg13_lv_nmos w=1u l=8u ng=2
xs3 drive2 ib drive3 vss sg13_lv_nmos w=1u l=8u ng=2
xs4 drive3 ib vss vss sg13_lv_nmos w=1u l=8u ng=2

* PMOS REFERENCE LEG
xr1 ref ib ref1 vss sg13_lv_nmos w=0.5u l=8u            ; one leg, I_fb/2
xr2 ref1 ib ref2 vss sg13_lv_nmos w=0.5u l=8u
xr3 ref2 ib ref3 vss sg13_lv_nmos w=0.5u l=8u
xr4 ref3 ib vss vss sg13_lv_nmos w=0.5u l=8u

* NMOS CASCODES
* Both gates sit on vref, so the fold sink and the reference leg see the same
* drain voltage and the output offset does not depend on the stacks' output resistance.
xnf out vref fold vss sg13_lv_nmos w=0.5u l=8u          ; output cascode, I_fb quiescent
xnr pgate vref ref vss sg13_lv_nmos w=0.25u l=8u        ; same density at I_fb/2

* PMOS MIRROR
* Units are w=0.15u l=10u, two in series, so the diode keeps V_SG near 0.15 V
* at ff 70 C with 60 pA a unit.
xpr1 pgate1 pgate vdd vdd sg13_lv_pmos w=1.05u l=10u ng=7     ; 7 units, I_fb/2
xpr2 pgate pgate pgate1 vdd sg13_lv_pmos w=1.05u l=10u ng=7
xpa1 classa1 pgate vdd vdd sg13_lv_pmos w=2.1u l=10u ng=14    ; 14 units, class-A bias I_fb
xpa2 classa pgate classa1 vdd sg13_lv_pmos w=2.1u l=10u ng=14
xpc1 cancel1 pgate vdd vdd sg13_lv_pmos w=2.1u l=10u ng=14    ; 14 units, matched cancel copy
xpc2 cancel pgate cancel1 vdd sg13_lv_pmos w=2.1u l=10u ng=14
xpt1 tail1 pgate vdd vdd sg13_lv_pmos w=3.3u l=10u ng=22      ; 22 units, amplifier tail 1.57 I_fb
xpt2 tail pgate tail1 vdd sg13_lv_pmos w=3.3u l=10u ng=22

* PMOS CASCODES
xca iin vref classa vdd sg13_lv_pmos w=4u l=2u          ; W/L 2 leaves 0.16 V for xpa2 at ss 1.08 V
xcc out vref cancel vdd sg13_lv_pmos w=4u l=2u          ; copy of xca

* AMPLIFIER
* Every unit carries I_fb/7. With xl1 at the density of xmb and xl2 at the density
* of xm1, drive sits at vref - V_SG(xm1) when iin = vref, so the DC error does not
* depend on the corner. The gain of 2.7 keeps the pole of drive above 3x crossover.
* PMOS bulks stay on vdd: with bulk on source the stack diodes fall to 30 mV at ff 70 C.
vtian sense iin dc 0 ac 0
itian vss sense dc 0 ac 0
xma drive sense tail vdd sg13_lv_pmos w=2u l=0.5u ng=4        ; 4 units of w=0.5u
xmb vss vref tail vdd sg13_lv_pmos w=2u l=0.5u ng=4           ; 4 units
xl1 mid mid tail vdd sg13_lv_pmos w=1.5u l=0.5u ng=3          ; 3 units at 3/4 of xmb current
xl2 drive drive mid vdd sg13_lv_pmos w=1.05u l=0.35u ng=3     ; 3 units of w=0.35u, 3/7 of xm1 current

* INPUT DEVICE
xm1 fold drive iin vdd sg13_lv_pmos w=2.45u l=0.35u ng=7      ; 7 units, small gate to keep drive fast

* WIRE LOADS
xc1 drive vss cparasitic c=2f
xc2 mid vss cparasitic c=2f
xc3 tail vss cparasitic c=2f
xc4 fold vss cparasitic c=3f
xc5 pgate vss cparasitic c=5f
xc6 ib vss cparasitic c=5f
xc7 iin vss cparasitic c=3f
.ends infol
