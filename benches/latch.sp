latch decisions on a 1 mV input, each from the opposite state

vdd vdda 0 {vdd}
vccd vccd 0 {vccd}

* ota outputs, 0.25 V below vdda
* 5 Mohm is the estimated output resistance (34 dB over a gm of 9.7 uS) and each output
* carries the ota's own 130 fF compensation capacitor
.param dmv=1m
vcm cm 0 {vdd - 0.25}
vdp srcp cm pwl(0 {-dmv/2} 4u {-dmv/2} 4.01u {dmv/2} 10u {dmv/2} 10.01u {-dmv/2} 16u {-dmv/2}
+ 16.01u {dmv/2} 22u {dmv/2} 22.01u {-dmv/2})
vdn srcn cm pwl(0 {dmv/2} 4u {dmv/2} 4.01u {-dmv/2} 10u {-dmv/2} 10.01u {dmv/2} 16u {dmv/2}
+ 16.01u {-dmv/2} 22u {-dmv/2} 22.01u {dmv/2})
rop srcp inp 5meg
ron srcn inn 5meg
xcop inp 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcon inn 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* clock through a kit buffer, as in the macro
* the source is rewritten in the control block with a breakpoint every 25 ps for 8 ns across each rise
vclk clk_src 0 pwl(0 0 1 0)
xdrive_clk clk_src 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2

xlatch vdda 0 clk inp inn q qb tp_latch

* q drives a kit buffer into the sequencer, whose input is estimated at 5 fF
xdrive_q q 0 0 vccd vccd q_out sky130_fd_sc_hd__buf_2
cq_out q_out 0 5f

.csparam supply = {vdd}
.csparam step = {dmv}

.control
save clk q qb inp inn xlatch.xp xlatch.xn

* five rises 6 us apart, each held high for 1 us
* the input changes 1 us after each fall and alternates -1, +1, -1, +1, -1 mV
setplot const
let decisions = 5
let points = 1 + decisions*(321 + 2)
let edge = vector(2*points)
let edge[0] = 0
let edge[1] = 0
let n = 1
let k = 0
while k lt decisions
  let rise = 2e-6 + 6e-6*k
  let j = 0
  while j lt 321
    let edge[2*n] = rise + 25e-12*j
    let edge[2*n + 1] = supply*min(j/4, 1)
    let n = n + 1
    let j = j + 1
  end
  let edge[2*n] = rise + 1e-6
  let edge[2*n + 1] = supply
  let edge[2*n + 2] = rise + 1e-6 + 100e-12
  let edge[2*n + 3] = 0
  let n = n + 2
  let k = k + 1
end
alter @vclk[pwl] = edge
tran 10n 30u

* q is set by xp falling, which a higher inp gives, so a positive input must leave q high
* q is read before each rise, so that a crossing is timed only where q starts in the opposite state
let half = supply/2
let wrong = 0
let slowest = 0
let k = 0
while k lt decisions
  let rise = 2e-6 + 6e-6*k
  let hold = rise + 0.9e-6
  let sign = 2*(k - 2*floor(k/2)) - 1
  let tclk = -1
  let tq = -1
  let qstart = -1
  let qend = -1
  meas tran tclk when v(clk)=$&half rise=1 from=$&rise to=$&hold
  meas tran qstart find v(q) at=$&rise
  meas tran qend find v(q) at=$&hold
  if sign gt 0
    let ok = qend gt 0.8*supply
    let crossed = ok * (qstart lt half)
  else
    let ok = qend lt 0.2*supply
    let crossed = ok * (qstart gt half)
  end
  if crossed
    if sign gt 0
      meas tran tq when v(q)=$&half rise=1 from=$&rise to=$&hold
    else
      meas tran tq when v(q)=$&half fall=1 from=$&rise to=$&hold
    end
  end
  if tclk lt 0
    let ok = 0
  end
  if ok
    if crossed * (tq gt 0)
      let resolve = (tq - tclk)*1e9
      if resolve gt slowest
        let slowest = resolve
      end
    end
  else
    let wrong = wrong + 1
  end
  let input = sign*step*1e3
  echo "decision $&k: input $&input mV, q $&qend v at 0.9 us, correct $&ok"
  let k = k + 1
end
echo "wrong_decisions = $&wrong"
echo "resolve_ns = $&slowest"
.endc

.end
