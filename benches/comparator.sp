quantizer thresholds, resolution and power
.include ../spice/quantizer.spice
.include host_iref.spice
.param T=6.25n t0=2n tr=50p

* supply and comparator clock
Vdd vdd 0 {vdd}
Vck cksrc 0 pulse(0 {vdd} {t0-tr/2} {tr} {tr} {T/2-tr} {T})
Rck cksrc ck 50

* resonator outputs around 0.9 V, each half of vop - von from its own source
* 100 Ohm stands for the closed-loop output resistance of the op-amp
Vcm cm 0 0.9
Vp opsrc cm pulse(0 0 0 {tr} {tr} {T} {2*T})
Vn cm onsrc pulse(0 0 0 {tr} {tr} {T} {2*T})
Rop opsrc vop 100
Ron onsrc von 100

* threshold current, 20 uA sourced into ibq as the bias cell does from twice iref
* The host generator sets it with a poly resistor, so the thresholds hold over the res corners.
Xiref0 vdd ibq host_iref
Xiref1 vdd ibq host_iref

* device under test
X1 vdd 0 ck vop von sp sn ibq q0 q1 q2 q3 qb0 qb1 qb2 qb3 quantizer

* drain capacitance of the direct DAC on each summer node, about 20 fF
XCdp sp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCdn sn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
* clocking inputs (one gate unit and one register input per line), about 8 fF
.subckt load8f a
XC a 0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
.ends load8f
XLq0 q0 load8f
XLq1 q1 load8f
XLq2 q2 load8f
XLq3 q3 load8f
XLqb0 qb0 load8f
XLqb1 qb1 load8f
XLqb2 qb2 load8f
XLqb3 qb3 load8f

.save v(ck) v(vdd) i(Vdd) v(vop) v(von) v(sp) v(sn)
.save v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
.options noacct

.control
let tper = 6.25e-9
let tzero = 2e-9
let nominal = vector(4)
let nominal[0] = -0.396
let nominal[1] = -0.132
let nominal[2] = 0.132
let nominal[3] = 0.396
let thresholds = vector(4)
let gains = vector(4)
let trips = vector(4)
let gain = 0.5
let bad = 0

* vectors made before the first analysis live in the constants plot and persist across runs
let low = 0
let high = 0
let mid = 0
let halfmid = 0
let step = 0
let edgehit = 0
let sample = 0
let n = 0
let i = 0
let i0 = 0
let took = 0
let right = 0
let previous = 0
let window = 0
let swing = 0
let before = 0
let tclk = 0
let resolve = 0
let kick = 0
let fastest = 0
let power = 0
let above = 0
let below = 0

* find each threshold by bisection on a static input, 11 steps over +-40 mV at sp - sn
* each step runs six periods and takes the last decision, so the hold capacitors and ladder settle
echo "bisecting the four thresholds"
foreach k 0 1 2 3
  let low = (nominal[$k] - 0.04)/gain
  let high = (nominal[$k] + 0.04)/gain
  let step = 0
  while step lt 11
    let mid = (low + high)/2
    let halfmid = mid/2
    alter @Vp[pulse] = [ $&halfmid $&halfmid 0 50p 50p 6.25n 12.5n ]
    alter @Vn[pulse] = [ $&halfmid $&halfmid 0 50p 50p 6.25n 12.5n ]
    tran 10p 36.3n 0 10p
    linearize v(vdd) v(sp) v(sn) v(vop) v(von) v(q$k)
    let vsup = v(vdd)[0]
    let last = length(time) - 1
    let sample = floor((tzero + 5*tper - 50e-12)/(time[1] - time[0]))
    if v(q$k)[last] gt vsup/2
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let edgehit = (low lt (nominal[$k] - 0.039)/gain) | (high gt (nominal[$k] + 0.039)/gain)
  let bad = bad + edgehit
  let thresholds[$k] = v(sp)[sample] - v(sn)[sample]
  let gain = thresholds[$k]/(v(vop)[sample] - v(von)[sample])
  let gains[$k] = gain
  let trips[$k] = (low + high)/2
end

* alternate 1 mV above and below each threshold, changing the input in the reset phase
* the input is above the threshold at odd edges, edge 3 settles and edges 4 to 9 are checked and timed
echo "timing decisions at 1 mV overdrive"
foreach k 0 1 2 3
  let above = (trips[$k] + 0.001/gains[$k])/2
  let below = (trips[$k] - 0.001/gains[$k])/2
  alter @Vp[pulse] = [ $&below $&above 6.6n 50p 50p 6.2n 12.5n ]
  alter @Vn[pulse] = [ $&below $&above 6.6n 50p 50p 6.2n 12.5n ]
  tran 2p 66.3n 0 5p
  linearize v(vdd) v(ck) v(sp) v(sn) v(q$k) i(vdd)
  let dt = time[1] - time[0]
  let vsup = v(vdd)[0]
  let half = vsup/2
  let diff = v(sp) - v(sn)
  let window = floor(3e-9/dt)
  let n = 3
  let previous = 0
  while n lt 10
    let i = floor((tzero + n*tper - 0.2*tper)/dt)
    let y = v(ck) - half
    while (y[i]*y[i+1]) gt 0
      let i = i + 1
    end
    let tclk = time[i] - y[i]/(y[i+1] - y[i])*dt
    let i0 = i
    let y = v(q$k) - half
    let right = (y[i0 + window] gt 0) eq (n - 2*floor(n/2))
    if n gt 3
      let bad = bad + (1 - right)
    end
    if (n gt 3) & right & previous
      let i = i0
      while ((y[i]*y[i+1]) gt 0) & (i lt i0 + window)
        let i = i + 1
      end
      let bad = bad + (i ge i0 + window)
      let took = time[i] - y[i]/(y[i+1] - y[i])*dt - tclk
      if took gt resolve
        let resolve = took
      end
    end
    let previous = right
    let before = diff[i0 - floor(0.1e-9/dt)]
    let span = diff[i0, i0 + window]
    let swing = vecmax(abs(span - before))
    if swing gt kick
      let kick = swing
    end
    let n = n + 1
  end
  let ia = floor((tzero + 4*tper)/dt)
  let ib = floor((tzero + 10*tper)/dt)
  let power = power + (-mean(i(vdd)[ia,ib])*vsup)/4
end

* the earliest move of q, at 100 mV of overdrive, which the register latch must close before
echo "timing decisions at 100 mV overdrive"
let above = (trips[1] + 0.1/gains[1])/2
let below = (trips[1] - 0.1/gains[1])/2
alter @Vp[pulse] = [ $&below $&above 6.6n 50p 50p 6.2n 12.5n ]
alter @Vn[pulse] = [ $&below $&above 6.6n 50p 50p 6.2n 12.5n ]
tran 2p 47.5n 0 5p
linearize v(vdd) v(ck) v(q1)
let dt = time[1] - time[0]
let window = floor(3e-9/dt)
let half = v(vdd)[0]/2
let fastest = 1
let n = 3
while n lt 7
  let i = floor((tzero + n*tper - 0.2*tper)/dt)
  let y = v(ck) - half
  while (y[i]*y[i+1]) gt 0
    let i = i + 1
  end
  let tclk = time[i] - y[i]/(y[i+1] - y[i])*dt
  let i0 = i
  let y = v(q1) - half
  while ((y[i]*y[i+1]) gt 0) & (i lt i0 + window)
    let i = i + 1
  end
  let bad = bad + (i ge i0 + window)
  let took = time[i] - y[i]/(y[i+1] - y[i])*dt - tclk
  if took lt fastest
    let fastest = took
  end
  let n = n + 1
end

let failures = bad
let threshold0_mv = thresholds[0]*1e3
let threshold1_mv = thresholds[1]*1e3
let threshold2_mv = thresholds[2]*1e3
let threshold3_mv = thresholds[3]*1e3
let resolve_ns = resolve*1e9
let fastest_ns = fastest*1e9
let kickback_mv = kick*1e3
let power_uw = power*1e6
print failures
print threshold0_mv
print threshold1_mv
print threshold2_mv
print threshold3_mv
print resolve_ns
print fastest_ns
print kickback_mv
print power_uw
.endc
.end
