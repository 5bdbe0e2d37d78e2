Awakey fuse programming
.include $ROOT/cells/awakey_group.spice
.include $ROOT/benches/include/fuse.sp

* supplies through the array wiring estimates
Vdd vdd_pin 0 {vdd}
Rvdd vdd_pin vdd 2
Vvssp vssp_pin 0 0
Rvssp vssp vssp_pin 2
Vrb rb 0 5

* group wiring from the drawn group
* The extracted group has capacitance only, so its metal and cuts are put back here. Sheet and cut
* resistances are the RESISTANCE figures of sky130_fd_sc_hd__nom.tlef: met1 and met2 0.125 ohm/sq,
* met3 and met4 0.047 ohm/sq, mcon 9.3, via 4.5, via2 and via3 3.41 ohm a cut. The licon contacts
* to diffusion are left to the transistor models.
* These resistances were taken from the group as drawn before it was redrawn to tile. The
* redrawn group has more cuts on FB (250 via2 against 54) and on MPROG (88 via2 a net against
* 24), so they overstate its wiring and understate the peak current slightly.
* VDD: band met3 and met4 6 um high, about 16.5 um mean run at 0.0235 ohm/sq (0.065), six source straps
* 2.6 um wide (0.012), 330 via2 (0.010), 1,250 via1 and 1,090 mcon on 11 source stripes (0.012).
* VSSP: met4 band 17.1 um high, about 16.5 um mean run (0.045), and each cell's 104 mcon, 120 via1,
* 32 via2 and 56 via3 on its MPROG sources (0.29), shared by the four cells (0.073).
RGVA vdd vdd_a 0.10
RGSA vssp_a vssp 0.12
RGVB vdd vdd_b 0.10
RGSB vssp_b vssp 0.12
RGVC vdd vdd_c 0.10
RGSC vssp_c vssp 0.12
RGVD vdd vdd_d 0.10
RGSD vssp_d vssp 0.12

* row 0 powered from the start, row 1 unpowered
Vpwsb0 pwsb0 0 0
Vpwsb1 pwsb1_in 0 {vdd}
Rpwsb1 pwsb1_in pwsb1 200
Vwl wl 0 0

* header drivers: row 0 groups a, b and c, row 1 group d
Vrsel0 rsel0 0 {vdd}
Vrsel1 rsel1 0 0
Vpuen puen 0 {vdd}
Vhdren hdren 0 0
Vgsela gsela_in 0 PWL(0 0 100n 0 100.2n {vdd} 2.3u {vdd} 2.3002u 0)
Rgsela gsela_in gsela 200
Vgselb gselb_in 0 PWL(0 0 2.4u 0 2.4002u {vdd} 4.6u {vdd} 4.6002u 0)
Rgselb gselb_in gselb 200
Vgselc gselc_in 0 PWL(0 0 4.8u 0 4.8002u {vdd} 7.0u {vdd} 7.0002u 0)
Rgselc gselc_in gselc 200
XHA vdd 0 rsel0 gsela vdd puen hdrba puba awakey_header_driver
XHB vdd 0 rsel0 gselb vdd puen hdrbb pubb awakey_header_driver
XHC vdd 0 rsel0 gselc vdd puen hdrbc pubc awakey_header_driver
XHD vdd 0 rsel1 gsela vdd puen hdrbd pubd awakey_header_driver

* IN_LOW: group a blows all four, group b blows 1 and 3 and drives 2 (a cell at 1) low too,
* group c blows 0 alone
Vina inla_in 0 PWL(0 {vdd} 200n {vdd} 200.5n 0 2.2u 0 2.2005u {vdd})
Rina inla_in inla 500
Vinbh inbh 0 {vdd}
Vinb inlb_in 0 PWL(0 {vdd} 2.5u {vdd} 2.5005u 0 4.5u 0 4.5005u {vdd})
Rinb inlb_in inlb 500
Vinc inlc_in 0 PWL(0 {vdd} 4.9u {vdd} 4.9005u 0 6.9u 0 6.9005u {vdd})
Rinc inlc_in inlc 500

* bitlines held by the predischarge
RBL0 bl0 0 2k
RBL1 bl1 0 2k
RBL2 bl2 0 2k
RBL3 bl3 0 2k
RBL4 bl4 0 2k
RBL5 bl5 0 2k
RBL6 bl6 0 2k
RBL7 bl7 0 2k
RBL8 bl8 0 2k
RBL9 bl9 0 2k
RBL10 bl10 0 2k
RBL11 bl11 0 2k

* groups
XA vdd_a 0 vssp_a pwsb0 wl bl0 bl1 bl2 bl3 inla inla inla inla hdrba puba hta fba0 fba1 fba2 fba3 awakey_group
XB vdd_b 0 vssp_b pwsb0 wl bl4 bl5 bl6 bl7 inbh inlb inlb inlb hdrbb pubb htb fbb0 fbb1 fbb2 fbb3 awakey_group
XC vdd_c 0 vssp_c pwsb0 wl bl8 bl9 bl10 bl11 inlc inbh inbh inbh hdrbc pubc htc fbc0 fbc1 fbc2 fbc3 awakey_group
XD vdd_d 0 vssp_d pwsb1 wl bl0 bl1 bl2 bl3 inla inla inla inla hdrbd pubd htd fbd0 fbd1 fbd2 fbd3 awakey_group

* fuses with their wiring from the drawn group and current sense
* FT: 91 via2 under the FT pad (0.037), its 2.8 um met2 fed along 5.3 um (0.079), up to 18 um of the
* 6 um HT strap on met3 and met4 (0.071), and the header drains' 300 via2, 1,140 via1, 990 mcon and
* drain straps (0.034), taken four times because the four fuses share them (0.136).
* FB: the 2.6 um met2 pad fed along 3.5 um (0.056), 54 via2 into the met3 plate (0.063), four 1 um
* met3 strap arms (0.028), 24 via2 into the MPROG drains (0.142), then 90 via1 and 78 mcon on the
* six drain stripes (0.17).
.subckt fusewire ht fb rb
RFT ht n1 0.32
VSENSE n1 n2 0
XF n2 n3 rb awakey_fuse
RFB n3 fb 0.46
.ends fusewire
XFA0 hta fba0 rb fusewire
XFA1 hta fba1 rb fusewire
XFA2 hta fba2 rb fusewire
XFA3 hta fba3 rb fusewire
XFB0 htb fbb0 rb fusewire
XFB1 htb fbb1 rb fusewire
XFB2 htb fbb2 rb fusewire
XFB3 htb fbb3 rb fusewire
XFC0 htc fbc0 rb fusewire
XFC1 htc fbc1 rb fusewire
XFC2 htc fbc2 rb fusewire
XFC3 htc fbc3 rb fusewire
XFD0 htd fbd0 rb fusewire
XFD1 htd fbd1 rb fusewire
XFD2 htd fbd2 rb fusewire
XFD3 htd fbd3 rb fusewire

* power-up states: group a all 0, group b 0 0 1 0, group c all 0
.ic v(xa.x0.q)=0 v(xa.x0.qb)={vdd} v(xa.x1.q)=0 v(xa.x1.qb)={vdd}
.ic v(xa.x2.q)=0 v(xa.x2.qb)={vdd} v(xa.x3.q)=0 v(xa.x3.qb)={vdd}
.ic v(xb.x0.q)=0 v(xb.x0.qb)={vdd} v(xb.x1.q)=0 v(xb.x1.qb)={vdd}
.ic v(xb.x2.q)={vdd} v(xb.x2.qb)=0 v(xb.x3.q)=0 v(xb.x3.qb)={vdd}
.ic v(xc.x0.q)=0 v(xc.x0.qb)={vdd} v(xc.x1.q)=0 v(xc.x1.qb)={vdd}
.ic v(xc.x2.q)=0 v(xc.x2.qb)={vdd} v(xc.x3.q)=0 v(xc.x3.qb)={vdd}

.tran 1n 7.2u
.control
set num_threads=1
save i(v.xfa0.vsense) i(v.xfa1.vsense) i(v.xfa2.vsense) i(v.xfa3.vsense)
save i(v.xfb0.vsense) i(v.xfb1.vsense) i(v.xfb2.vsense) i(v.xfb3.vsense)
save i(v.xfc0.vsense) i(v.xfc1.vsense) i(v.xfc2.vsense) i(v.xfc3.vsense)
save i(v.xfd0.vsense) i(v.xfd1.vsense) i(v.xfd2.vsense) i(v.xfd3.vsense)
save v(xfa0.xf.s) v(xfb1.xf.s) v(xfb3.xf.s) v(xfc0.xf.s) v(xfb0.xf.s) v(xfb2.xf.s)
save v(xfc1.xf.s) v(xfc2.xf.s) v(xfc3.xf.s) v(hta) v(htb) v(htc)
run
wrdata program_current.dat i(v.xfa0.vsense) i(v.xfa1.vsense) i(v.xfa2.vsense) i(v.xfa3.vsense) i(v.xfb0.vsense) i(v.xfb1.vsense) i(v.xfb2.vsense) i(v.xfb3.vsense) i(v.xfd0.vsense) i(v.xfd1.vsense) i(v.xfd2.vsense) i(v.xfd3.vsense)

* selected current in group a before the first blow
meas tran ia0 min i(v.xfa0.vsense) from=400n to=1.0u
meas tran ia1 min i(v.xfa1.vsense) from=400n to=1.0u
meas tran ia2 min i(v.xfa2.vsense) from=400n to=1.0u
meas tran ia3 min i(v.xfa3.vsense) from=400n to=1.0u
compose isel values ia0 ia1 ia2 ia3
let sel = 1000*vecmin(isel)
echo "selected_ma = $&sel"

* peak currents of a fuse and of the group, for the group's metal
let igroup = i(v.xfa0.vsense) + i(v.xfa1.vsense) + i(v.xfa2.vsense) + i(v.xfa3.vsense)
meas tran pa0 max i(v.xfa0.vsense)
meas tran pa1 max i(v.xfa1.vsense)
meas tran pa2 max i(v.xfa2.vsense)
meas tran pa3 max i(v.xfa3.vsense)
meas tran pgroup max igroup
compose ipeak values pa0 pa1 pa2 pa3
let peak_fuse = 1000*vecmax(ipeak)
let peak_group = 1000*pgroup
echo "peak_fuse_ma = $&peak_fuse"
echo "peak_group_ma = $&peak_group"

* peak current of a fuse that programs alone in its group
meas tran pc0 max i(v.xfc0.vsense)
let peak_lone = 1000*pc0
echo "peak_lone_ma = $&peak_lone"

* unselected fuses over the whole operation
let ib0 = abs(i(v.xfb0.vsense))
let ib2 = abs(i(v.xfb2.vsense))
let ic1 = abs(i(v.xfc1.vsense))
let ic2 = abs(i(v.xfc2.vsense))
let ic3 = abs(i(v.xfc3.vsense))
let id0 = abs(i(v.xfd0.vsense))
let id1 = abs(i(v.xfd1.vsense))
let id2 = abs(i(v.xfd2.vsense))
let id3 = abs(i(v.xfd3.vsense))
meas tran ub0 max ib0
meas tran ub2 max ib2
meas tran uc1 max ic1
meas tran uc2 max ic2
meas tran uc3 max ic3
meas tran ud0 max id0
meas tran ud1 max id1
meas tran ud2 max id2
meas tran ud3 max id3
compose iunsel values ub0 ub2 uc1 uc2 uc3 ud0 ud1 ud2 ud3
let unsel = 1e6*vecmax(iunsel)
echo "unselected_ua = $&unsel"

* every selected fuse blew and no other did
meas tran sa0 find v(xfa0.xf.s) at=7.2u
meas tran sb1 find v(xfb1.xf.s) at=7.2u
meas tran sb3 find v(xfb3.xf.s) at=7.2u
meas tran sc0 find v(xfc0.xf.s) at=7.2u
meas tran sb0 find v(xfb0.xf.s) at=7.2u
meas tran sb2 find v(xfb2.xf.s) at=7.2u
meas tran sc1 find v(xfc1.xf.s) at=7.2u
meas tran sc2 find v(xfc2.xf.s) at=7.2u
meas tran sc3 find v(xfc3.xf.s) at=7.2u
echo "blown_selected = $&sa0 $&sb1 $&sb3 $&sc0"
echo "blown_unselected = $&sb0 $&sb2 $&sc1 $&sc2 $&sc3"
.endc
.end
