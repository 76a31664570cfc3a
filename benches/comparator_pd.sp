* ----------------------------------------------------------------------------
* comparator_pd.sp   power-down current of the comparator path
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* The four cells draw from vddc, so the bench's own bias diodes stay out of
* the figures. The run starts powered down with the bias lines at their
* rails, as while en is low; the lines come up at 3 us with pd still high,
* as after ready; pd and clr fall at 10 us.
Vdd   vdd   0     {vdd}
Vmeas vdd   vddc  0
Vpd   pd    0     PWL(0 {vdd} 10u {vdd} 10.005u 0)
Vclr  clr   0     PWL(0 {vdd} 10u {vdd} 10.005u 0)
Vclk  clk   0     0
Vrst  rst   0     {vdd}
Vrun  run   0     0
Vrunb runb  0     {vdd}
Von   on    0     PWL(0 0 3u 0 3.005u {vdd})
Voff  off   0     PWL(0 {vdd} 3u {vdd} 3.005u 0)

* ---------------------------------------------------------------- bias lines
Inb   vdd    nbd    1u
Xnb   nbd    nbd    0    0    sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipb   pbd    0      1u
Xpb   pbd    pbd    vdd  vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bench switches hand the lines over between the diodes and the rails
Snb   nbd    nbias  on   0  sw
Snz   nbias  0      off  0  sw
Spb   pbd    pbias  on   0  sw
Spz   pbias  vdd    off  0  sw
.model sw sw vt=0.9 vh=0.1 ron=100 roff=1e12

* ---------------------------------------------------------------- circuit
* iin sees a switched-off DAC output
Iin   vddc  iin  0
Xref  vddc 0 nbias pbias pd vref                         lact_reference
Xpre  vddc 0 ramp vref outp outn nbias pbias pd          lact_preamp
Xlat  vddc 0 outp outn clk clr q qb                      lact_latch
Xrep  vddc 0 iin ramp rst run runb pd                    lact_replica
Xc1   ramp  0  sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
Xc2   ramp  0  sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1

.control
save i(vmeas)
tran 10n 16u
let isup = i(vmeas)
meas tran rail_a avg isup from=2u to=2.9u
let pd_na = rail_a * 1e9
echo "pd_na = $&pd_na"
meas tran live_a avg isup from=9u to=9.9u
let pd_live_na = live_a * 1e9
echo "pd_live_na = $&pd_live_na"
meas tran on_a avg isup from=15u to=15.9u
let on_ua = on_a * 1e6
echo "on_ua = $&on_ua"
.endc
.end
