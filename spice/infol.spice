.subckt infol iin out vref ib mid vdd vss

* BIAS DIODE
* Every NMOS copy of ib is a stack of six w=0.3u l=10u rungs, like the diode. At 4.4 nA, ff 70 C
* the diode sits near 90 mV, in triode, and this length still holds its copies within 2% of ib
* at their drain voltages of 0.45 to 0.55 V. A longer stack would need more than the 0.21 V of
* drain that the copies get at 22 nA, ss 0 C.
xd1 ib ib ib1 vss sg13_lv_nmos w=0.3u l=10u
xd2 ib1 ib ib2 vss sg13_lv_nmos w=0.3u l=10u
xd3 ib2 ib ib3 vss sg13_lv_nmos w=0.3u l=10u
xd4 ib3 ib ib4 vss sg13_lv_nmos w=0.3u l=10u
xd5 ib4 ib ib5 vss sg13_lv_nmos w=0.3u l=10u
xd6 ib5 ib vss vss sg13_lv_nmos w=0.3u l=10u

* FOLD SINK
xf1 fold ib fold1 vss sg13_lv_nmos w=0.6u l=10u ng=2    ; two stacks, 2 ib
xf2 fold1 ib fold2 vss sg13_lv_nmos w=0.6u l=10u ng=2
xf3 fold2 ib fold3 vss sg13_lv_nmos w=0.6u l=10u ng=2
xf4 fold3 ib fold4 vss sg13_lv_nmos w=0.6u l=10u ng=2
xf5 fold4 ib fold5 vss sg13_lv_nmos w=0.6u l=10u ng=2
xf6 fold5 ib vss vss sg13_lv_nmos w=0.6u l=10u ng=2

* AMPLIFIER LOAD SINK
xs1 drive ib drive1 vss sg13_lv_nmos w=0.3u l=10u       ; one stack, ib
xs2 drive1 ib drive2 vss sg13_lv_nmos w=0.3u l=10u
xs3 drive2 ib drive3 vss sg13_lv_nmos w=0.3u l=10u
xs4 drive3 ib drive4 vss sg13_lv_nmos w=0.3u l=10u
xs5 drive4 ib drive5 vss sg13_lv_nmos w=0.3u l=10u
xs6 drive5 ib vss vss sg13_lv_nmos w=0.3u l=10u

* PMOS REFERENCE LEG
* A full stack at ib rather than half a stack: a twelve-rung stack at ib/2 runs up to 1.2% low
* against the fold sink, which doubles into the output offset.
xr1 ref ib ref1 vss sg13_lv_nmos w=0.3u l=10u
xr2 ref1 ib ref2 vss sg13_lv_nmos w=0.3u l=10u
xr3 ref2 ib ref3 vss sg13_lv_nmos w=0.3u l=10u
xr4 ref3 ib ref4 vss sg13_lv_nmos w=0.3u l=10u
xr5 ref4 ib ref5 vss sg13_lv_nmos w=0.3u l=10u
xr6 ref5 ib vss vss sg13_lv_nmos w=0.3u l=10u

* NMOS CASCODES
* The fold sink and the reference leg sit under equal cascodes, so both see the same drain
* voltage and the output offset does not depend on the stacks' output resistance. W/L = 1/8 on
* l=16u keeps fold above 0.21 V at ss 0 C with the input at its negative peak, and the long
* channel keeps the spread of V_GS over the corners small.
* Both gates sit on iin, which rests within a few mV of vref. With the gates on vref, the swing
* of fold coupled into vref and moved the band-pass shape of the channel by 0.7 dB.
xnf out iin fold vss sg13_lv_nmos w=2u l=16u            ; output cascode, ib quiescent
xnr pgate iin ref vss sg13_lv_nmos w=2u l=16u

* PMOS MIRROR
* Units are w=0.15u l=10u, two in series, at ib/14 a unit
xpr1 pgate1 pgate vdd vdd sg13_lv_pmos w=2.1u l=10u ng=14     ; 14 units, ib
xpr2 pgate pgate pgate1 vdd sg13_lv_pmos w=2.1u l=10u ng=14
xpa1 classa1 pgate vdd vdd sg13_lv_pmos w=2.1u l=10u ng=14    ; 14 units, class-A bias ib
xpa2 classa pgate classa1 vdd sg13_lv_pmos w=2.1u l=10u ng=14
xpc1 cancel1 pgate vdd vdd sg13_lv_pmos w=2.1u l=10u ng=14    ; 14 units, matched cancel copy
xpc2 cancel pgate cancel1 vdd sg13_lv_pmos w=2.1u l=10u ng=14
xpt1 tail1 pgate vdd vdd sg13_lv_pmos w=3.3u l=10u ng=22      ; 22 units, amplifier tail 1.57 ib
xpt2 tail pgate tail1 vdd sg13_lv_pmos w=3.3u l=10u ng=22

* PMOS CASCODES
xca iin vref classa vdd sg13_lv_pmos w=4u l=2u          ; W/L 2 leaves 0.18 V for xpa2 at ss 1.08 V
xcc out vref cancel vdd sg13_lv_pmos w=4u l=2u          ; copy of xca

* AMPLIFIER
* With sense at vref the tail splits 0.57 ib into each of xma and xmb and 0.43 ib into the load,
* and the load sink takes xma and the load. xl1 runs 9.3 times sparser than xmb, so mid rests
* 60 to 80 mV above vref, and xl2 runs 8.6 times denser than xm1, so drive rests at
* vref - V_SG(xm1) and the DC error does not depend on the corner. The step keeps the xl2 diode
* out of triode at ff 70 C, where V_SG(xm1) falls to a few mV.
vtian sense iin dc 0 ac 0
itian vss sense dc 0 ac 0
xma drive sense tail vdd sg13_lv_pmos w=1u l=0.5u ng=2        ; 2 units of w=0.5u l=0.5u
xmb vss vref tail vdd sg13_lv_pmos w=1u l=0.5u ng=2
xl1 mid mid tail vdd sg13_lv_pmos w=7u l=0.5u ng=14           ; 14 units
xl2 drive drive mid mid sg13_lv_pmos w=1.2u l=0.6u ng=2       ; 2 units of xm1, own n-well on mid (a pin)

* INPUT DEVICE
* The n-well sits on iin. Without the body effect V_SG falls by about 0.1 V at ss 0 C, and the
* loop gain rises from A/n to about A. W/L = 40 puts drive near 0.22 V at ss 0 C with 31 nA in
* xm1 (22 nA and the input peak), where the load sink needs 0.21 V. A longer channel at the same
* W/L gains margin but costs phase margin through the gate capacitance between drive and iin.
xm1 fold drive iin iin sg13_lv_pmos w=24u l=0.6u ng=40        ; 40 units of w=0.6u l=0.6u

* WIRE LOADS
xc1 drive vss cparasitic c=5f
xc2 mid vss cparasitic c=2f
xc3 tail vss cparasitic c=2f
xc4 fold vss cparasitic c=5f
xc5 pgate vss cparasitic c=5f
xc6 ib vss cparasitic c=10f
xc7 iin vss cparasitic c=5f
.ends infol
