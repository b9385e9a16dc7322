Sequencer smoke test, reset, two writes, a read and an idle cycle
* =============================================================================
* seq_smoke.sp                  Sequencer latches and decode at transistor level
* =============================================================================

.include $ROOT/cells/sram_ctrl_cosim.sp

* -----------------------------------------------------------------------------
* Supplies, reset, clock and precharge
* -----------------------------------------------------------------------------

vvdd   vdd   0 {vdd}
vvss   vss   0 0
vrst   rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vclk   clk   0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* pre_n rises 0.1 ns after each rising clock edge and falls 0.5 ns after each
* falling one, as the replica's precharge does. After the first write it falls
* 2 ns late instead, because the outputs take about as long as 0.5 ns to follow
* and only a longer window shows that the latches wait for pre_n.
vpre   pre_n 0 pwl(0 0
+ 5.1n 0 5.2n {vdd} 12.0n {vdd} 12.1n 0
+ 15.1n 0 15.2n {vdd} 20.5n {vdd} 20.6n 0
+ 25.1n 0 25.2n {vdd} 30.5n {vdd} 30.6n 0)

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------

* The pins change 1 ns after each rising edge, while the latches are closed.
*   to 6 ns    write 0xA5A5 to word 5, tm 01
*   to 16 ns   write 0x5A5A to word 10, tm 10
*   to 26 ns   read word 5, tm 00, din 0xFFFF
*   after      idle, tm 11, din 0x0F0F
vcs  cs  0 pwl(0 {vdd} 6n {vdd} 6.1n {vdd} 16n {vdd} 16.1n {vdd} 26n {vdd} 26.1n 0)
vwe  we  0 pwl(0 {vdd} 6n {vdd} 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd})
va0  a0  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
va1  a1  0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n 0)
va2  a2  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
va3  a3  0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n 0)
vd0  d0  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n {vdd})
vd1  d1  0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n {vdd} 26n {vdd} 26.1n {vdd})
vd2  d2  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n {vdd})
vd3  d3  0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n {vdd} 26n {vdd} 26.1n {vdd})
vd4  d4  0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n {vdd} 26n {vdd} 26.1n 0)
vd5  d5  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
vd6  d6  0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n {vdd} 26n {vdd} 26.1n 0)
vd7  d7  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
vd8  d8  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n {vdd})
vd9  d9  0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n {vdd} 26n {vdd} 26.1n {vdd})
vd10 d10 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n {vdd})
vd11 d11 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n {vdd} 26n {vdd} 26.1n {vdd})
vd12 d12 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n {vdd} 26n {vdd} 26.1n 0)
vd13 d13 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
vd14 d14 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n {vdd} 26n {vdd} 26.1n 0)
vd15 d15 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
vtm0 tm0 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n 0 26n 0 26.1n {vdd})
vtm1 tm1 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd})

* -----------------------------------------------------------------------------
* Sequencer
* -----------------------------------------------------------------------------

xdut clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13
+ d14 d15 tm0 tm1 pre_n cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2
+ din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12
+ din_l13 din_l14 din_l15 tm_early tm_late vdd vss sram_ctrl

* one buf_2 input on every output
ccs_l     cs_l     0 2f
cwe_l     we_l     0 2f
ca_l0     a_l0     0 2f
ca_l1     a_l1     0 2f
ca_l2     a_l2     0 2f
ca_l3     a_l3     0 2f
cdin_l0   din_l0   0 2f
cdin_l1   din_l1   0 2f
cdin_l2   din_l2   0 2f
cdin_l3   din_l3   0 2f
cdin_l4   din_l4   0 2f
cdin_l5   din_l5   0 2f
cdin_l6   din_l6   0 2f
cdin_l7   din_l7   0 2f
cdin_l8   din_l8   0 2f
cdin_l9   din_l9   0 2f
cdin_l10  din_l10  0 2f
cdin_l11  din_l11  0 2f
cdin_l12  din_l12  0 2f
cdin_l13  din_l13  0 2f
cdin_l14  din_l14  0 2f
cdin_l15  din_l15  0 2f
ctm_early tm_early 0 2f
ctm_late  tm_late  0 2f

* -----------------------------------------------------------------------------
* Checks
* -----------------------------------------------------------------------------

* The outputs are packed in the order of the co-simulation vector:
* cs_l, we_l, a_l[3:0] from bit 2, din_l[15:0] from bit 6, tm_early, tm_late.
.control
save v(vdd) v(clk) v(pre_n) v(cs_l) v(we_l) v(a_l0) v(a_l1) v(a_l2) v(a_l3)
+ v(din_l0) v(din_l1) v(din_l2) v(din_l3) v(din_l4) v(din_l5) v(din_l6)
+ v(din_l7) v(din_l8) v(din_l9) v(din_l10) v(din_l11) v(din_l12) v(din_l13)
+ v(din_l14) v(din_l15) v(tm_early) v(tm_late)
* d_cosim needs a maximum step, see the note in its cell file
tran 10p 35n 0 50p

* delays from the falling pre_n that opens the second write
let half = v(vdd)[0] / 2
meas tran open_addr trig v(pre_n) val=$&half fall=1 targ v(a_l1)   val=$&half rise=1
meas tran open_din  trig v(pre_n) val=$&half fall=1 targ v(din_l0) val=$&half fall=1
let open_to_addr_ps = open_addr * 1e12
let open_to_din_ps  = open_din * 1e12
print open_to_addr_ps open_to_din_ps

linearize
let half = v(vdd)[0] / 2
let step = time[1] - time[0]

* sample times and the expected packed outputs
*   Time (ns)  State               cs we addr din     tm_early tm_late
*   1.5        reset held           0  0  0   0x0000  0        0
*   4.5        first write open     1  1  5   0xA5A5  1        0
*   11.9       clock low, pre_n up  1  1  5   0xA5A5  1        0
*   14.5       second write open    1  1  10  0x5A5A  0        1
*   20.4       clock low, pre_n up  1  1  10  0x5A5A  0        1
*   24.5       read open            1  0  5   0x5A5A  0        0
*   30.4       clock low, pre_n up  1  0  5   0x5A5A  0        0
*   34.5       idle open            0  1  0   0x5A5A  0        0
compose samples values 1.5n 4.5n 11.9n 14.5n 20.4n 24.5n 30.4n 34.5n
compose expected values 0 6908247 6908247 9868971 9868971 1480341 1480341 1480322

let checks_run = 0
let checks_failed = 0
let k = 0
while k lt length(samples)
  let index = floor(samples[k] / step + 0.5)
  let state = 0
  let weight = 1
  foreach node cs_l we_l a_l0 a_l1 a_l2 a_l3 din_l0 din_l1 din_l2 din_l3
+   din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13
+   din_l14 din_l15 tm_early tm_late
    let state = state + weight * (v($node)[$&index] gt half)
    let weight = weight * 2
  end
  let checks_run = checks_run + 1
  let wanted = expected[k]
  let when = samples[k]
  if state ne wanted
    let checks_failed = checks_failed + 1
    echo "mismatch at $&when s: state $&state, expected $&wanted"
  end
  let k = k + 1
end
print checks_run checks_failed
.endc

.end
