replica_delay: delay of the replica column from dwl to detect in a mode 00 read
* =============================================================================
* replica_delay.sp              Replica column delay, dwl to detect
* =============================================================================

.include $ROOT/cells/gates.sp

vsup      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------

* mode 00: rd_n low and early_n high, so the enable NORs hold units 0 and
* 1 on until stop rises, and the done latch is still clear
vdone     done_n   0        {vdd}

* P1 holds dbl at vdd through the operating point and lets go 0.5 ns
* before wlen rises
vrd       rd_go    0        pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
xrd       rd_go    rd_pre_n vdd      0    inv  wn=0.42 wp=0.84
vwlen     wlen_in  0        pwl(0 0 1n 0 1.1n {vdd})
xwlen_buf wlen_in  wlen_b   vdd      0    inv  wn=0.42 wp=0.84
xwlen_drv wlen_b   wlen     vdd      0    inv  wn=3.36 wp=7.56
cwlen     wlen     0        40f

* -----------------------------------------------------------------------------
* Dummy wordline driver
* -----------------------------------------------------------------------------

* the row decoder's stages and wire, rd held high
xgate     vdd      wlen     dwl_n    vdd  0    nand2 wn=0.63 wp=1.26
xdrv      dwl_n    dwl      vdd      0    inv  wn=2.52 wp=3.36
cwire     dwl      0        3f

* -----------------------------------------------------------------------------
* Replica column and the control block's inputs
* -----------------------------------------------------------------------------

xrep      dwl en0 en1 en2 rd_pre_n done_n detect stop vdd 0 replica_column

* detect sets the done latch, fires sae and ends the enables, stop ends wlen
xset      detect   vdd      set_n    vdd  0    nand2 wn=0.42 wp=0.42
xsae      detect   0        vdd      sae_n vdd 0 oai21 wn=5.04 wp=0.84
xen0      0        detect   en0      vdd  0    nor2 wn=0.84 wp=0.84
xen1      0        0        detect   en1  vdd  0   nor3 wn=0.84 wp=0.84
xen2      0        vdd      detect   en2  vdd  0   nor3 wn=0.84 wp=1.26
xwlen_end 0        stop     wlen_end vdd  0    nor2 wn=7.56 wp=7.56

* -----------------------------------------------------------------------------
* Delay
* -----------------------------------------------------------------------------

.control
save vdd dwl detect
tran 2p 4n
let half = v(vdd)[0]/2
meas tran t_dwl    when v(dwl)=$&half rise=1
meas tran t_detect when v(detect)=$&half rise=1
let t_ps = 1e12*(t_detect - t_dwl)
print t_ps
.endc

.end
