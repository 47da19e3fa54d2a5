clocking cell at 160 MHz
.param T=6.25n t0=2n tr=50p dq=0.6n

* supply and clock
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} {t0-tr/2} {tr} {tr} {T/2-tr} {T})
Rclk clksrc clk 50

* comparator outputs, a 4-bit count that changes 0.6 ns after each rising edge
* q0 is the fastest bit, so every code (and every edge where all four units switch) occurs once in 16 periods
Vq0 sq0 0 pulse(0 {vdd} {t0+T+dq} {tr} {tr} {T-tr} {2*T})
Vq1 sq1 0 pulse(0 {vdd} {t0+2*T+dq} {tr} {tr} {2*T-tr} {4*T})
Vq2 sq2 0 pulse(0 {vdd} {t0+4*T+dq} {tr} {tr} {4*T-tr} {8*T})
Vq3 sq3 0 pulse(0 {vdd} {t0+8*T+dq} {tr} {tr} {8*T-tr} {16*T})
Vqb0 sqb0 0 pulse({vdd} 0 {t0+T+dq} {tr} {tr} {T-tr} {2*T})
Vqb1 sqb1 0 pulse({vdd} 0 {t0+2*T+dq} {tr} {tr} {2*T-tr} {4*T})
Vqb2 sqb2 0 pulse({vdd} 0 {t0+4*T+dq} {tr} {tr} {4*T-tr} {8*T})
Vqb3 sqb3 0 pulse({vdd} 0 {t0+8*T+dq} {tr} {tr} {8*T-tr} {16*T})

* output resistance of the comparator SR latch
Rq0 sq0 q0 2k
Rq1 sq1 q1 2k
Rq2 sq2 q2 2k
Rq3 sq3 q3 2k
Rqb0 sqb0 qb0 2k
Rqb1 sqb1 qb1 2k
Rqb2 sqb2 qb2 2k
Rqb3 sqb3 qb3 2k

* device under test
X1 vdd 0 clk ck q0 q1 q2 q3 qb0 qb1 qb2 qb3 d0 d1 d2 d3 h0 h1 h2 h3 hb0 hb1 hb2 hb3
+ r0 r1 r2 r3 rb0 rb1 rb2 rb3 dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 clocking

* loads, each line about 20 fF for one steering gate and its wire, 20 fF on each output pin
.subckt load20f a
XC a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends load20f
XLd0 d0 load20f
XLd1 d1 load20f
XLd2 d2 load20f
XLd3 d3 load20f
XLh0 h0 load20f
XLh1 h1 load20f
XLh2 h2 load20f
XLh3 h3 load20f
XLhb0 hb0 load20f
XLhb1 hb1 load20f
XLhb2 hb2 load20f
XLhb3 hb3 load20f
XLr0 r0 load20f
XLr1 r1 load20f
XLr2 r2 load20f
XLr3 r3 load20f
XLrb0 rb0 load20f
XLrb1 rb1 load20f
XLrb2 rb2 load20f
XLrb3 rb3 load20f
XLdd0 dd0 load20f
XLdd1 dd1 load20f
XLdd2 dd2 load20f
XLdd3 dd3 load20f
XLddb0 ddb0 load20f
XLddb1 ddb1 load20f
XLddb2 ddb2 load20f
XLddb3 ddb3 load20f

* comparator clock load, four comparators and their ck wire, about 50 fF
XCck ck 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

.save v(clk) v(ck) v(vdd) i(Vdd)
.save v(q0) v(q1) v(q2) v(q3) v(d0) v(d1) v(d2) v(d3)
.save v(h0) v(h1) v(h2) v(h3) v(hb0) v(hb1) v(hb2) v(hb3)
.save v(r0) v(r1) v(r2) v(r3) v(rb0) v(rb1) v(rb2) v(rb3)
.save v(dd0) v(dd1) v(dd2) v(dd3) v(ddb0) v(ddb1) v(ddb2) v(ddb3)
.save v(x1.cn)
.tran 5p 214.5n

.control
run
linearize
let tper = 6.25e-9
let tzero = 2e-9
let tstep = time[1] - time[0]
let vsup = v(vdd)[0]
let half = vsup/2
let reach = floor(1.5e-9/tstep)
let misses = 0

* check every line in periods 2 to 30 against q of the same period
echo "checking logic levels in periods 2 to 30"
let errors = 0
let n = 2
while n < 31
  let iq = floor((tzero + (n + 0.45)*tper)/tstep)
  let ilow = floor((tzero + (n + 0.8)*tper)/tstep)
  let ihigh = floor((tzero + (n + 1.25)*tper)/tstep)
  let inext = floor((tzero + (n + 1.8)*tper)/tstep)
  foreach k 0 1 2 3
    let one = v(q$k)[iq] gt half
    let rest = $k lt 2
    let errors = errors + (abs(v(h$k)[ilow] - one*vsup) gt 0.1*vsup) + (abs(v(hb$k)[ilow] - (1 - one)*vsup) gt 0.1*vsup)
    let errors = errors + (abs(v(h$k)[ihigh] - rest*vsup) gt 0.1*vsup) + (abs(v(hb$k)[ihigh] - (1 - rest)*vsup) gt 0.1*vsup)
    let errors = errors + (abs(v(d$k)[ilow] - one*vsup) gt 0.1*vsup) + (abs(v(d$k)[ihigh] - one*vsup) gt 0.1*vsup)
    let errors = errors + (abs(v(dd$k)[ihigh] - one*vsup) gt 0.1*vsup) + (abs(v(ddb$k)[ihigh] - (1 - one)*vsup) gt 0.1*vsup)
    let errors = errors + (abs(v(r$k)[ihigh] - one*vsup) gt 0.1*vsup) + (abs(v(rb$k)[ihigh] - (1 - one)*vsup) gt 0.1*vsup)
    let errors = errors + (abs(v(r$k)[inext] - rest*vsup) gt 0.1*vsup) + (abs(v(rb$k)[inext] - (1 - rest)*vsup) gt 0.1*vsup)
  end
  let n = n + 1
end

* edges where all four units switch: HZ in period 12 (q = 0011), RZ in period 13, direct at the count 7 to 8
echo "measuring unit-to-unit skew"
let skews = vector(3)*0
let starts = vector(5)
let starts[0] = tzero + 12.5*tper
let starts[1] = tzero + 13*tper
let starts[2] = tzero + 13*tper
let starts[3] = tzero + 13.5*tper
let starts[4] = tzero + 8.5*tper
let g = 0
foreach group h hb h hb r rb r rb dd ddb
  let i0 = floor(starts[floor(g/2)]/tstep)
  let first = 1
  let late = 0
  foreach k 0 1 2 3
    let y = v($group$k)
    let i = i0
    while (((y[i] - half)*(y[i+1] - half)) gt 0) & (i lt i0 + reach)
      let i = i + 1
    end
    let misses = misses + (i ge i0 + reach)
    let tc = time[i] + (half - y[i])/(y[i+1] - y[i])*tstep
    if first
      let early = tc
      let late = tc
      let first = 0
    end
    if tc lt early
      let early = tc
    end
    if tc gt late
      let late = tc
    end
  end
  let dac = floor(g/4)
  if late - early gt skews[dac]
    let skews[dac] = late - early
  end
  let g = g + 1
end

* crossing of each unit's pair, where its steering current changes sides
echo "measuring unit-to-unit skew of the pair crossings"
let pairskews = vector(3)*0
let g = 0
while g lt 5
  let i0 = floor(starts[g]/tstep)
  let first = 1
  foreach k 0 1 2 3
    if g lt 2
      let y = v(h$k) - v(hb$k)
    end
    if (g gt 1) & (g lt 4)
      let y = v(r$k) - v(rb$k)
    end
    if g eq 4
      let y = v(dd$k) - v(ddb$k)
    end
    let i = i0
    while ((y[i]*y[i+1]) gt 0) & (i lt i0 + reach)
      let i = i + 1
    end
    let misses = misses + (i ge i0 + reach)
    let tc = time[i] - y[i]/(y[i+1] - y[i])*tstep
    if first
      let early = tc
      let late = tc
      let first = 0
    end
    if tc lt early
      let early = tc
    end
    if tc gt late
      let late = tc
    end
  end
  let dac = floor(g/2)
  if late - early gt pairskews[dac]
    let pairskews[dac] = late - early
  end
  let g = g + 1
end

* RZ window against the register: unit k closes while its own d moves (counts 1-2, 7-8, 12-13, 15-0)
echo "measuring the RZ close margin"
let margin = 1
let closes = vector(4)
let closes[0] = tzero + 13.5*tper
let closes[1] = tzero + 2.5*tper
let closes[2] = tzero + 8.5*tper
let closes[3] = tzero + 16.5*tper
foreach k 0 1 2 3
  let i0 = floor(closes[$k]/tstep)
  let shut = 0
  let moved = 1
  foreach line r$k rb$k
    let y = v($line)
    let i = i0
    while (((y[i] - half)*(y[i+1] - half)) gt 0) & (i lt i0 + reach)
      let i = i + 1
    end
    let misses = misses + (i ge i0 + reach)
    let tc = time[i] + (half - y[i])/(y[i+1] - y[i])*tstep
    if tc gt shut
      let shut = tc
    end
  end
  foreach line dd$k ddb$k
    let y = v($line)
    let i = i0
    while (((y[i] - half)*(y[i+1] - half)) gt 0) & (i lt i0 + reach)
      let i = i + 1
    end
    let misses = misses + (i ge i0 + reach)
    let tc = time[i] + (half - y[i])/(y[i+1] - y[i])*tstep
    if tc lt moved
      let moved = tc
    end
  end
  if moved - shut lt margin
    let margin = moved - shut
  end
end

* pulse edges from the clock pin, differential for the DAC lines
echo "measuring delays from the clock pin"
let delays = vector(6)
let refs = vector(6)
let refs[0] = tzero + 12*tper
let refs[1] = tzero + 12.5*tper
let refs[2] = tzero + 13*tper
let refs[3] = tzero + 13*tper
let refs[4] = tzero + 13.5*tper
let refs[5] = tzero + 13.5*tper
let j = 0
while j lt 6
  let i0 = floor((refs[j] - 0.2*tper)/tstep)
  let y = v(clk) - half
  let i = i0
  while ((y[i]*y[i+1]) gt 0) & (i lt i0 + reach)
    let i = i + 1
  end
  let tclk = time[i] - y[i]/(y[i+1] - y[i])*tstep
  let i0 = i
  if j eq 0
    let y = v(ck) - half
  end
  if j eq 5
    let y = v(d0) - half
  end
  if (j gt 0) & (j lt 3)
    let y = v(h0) - v(hb0)
  end
  if (j gt 2) & (j lt 5)
    let y = v(r0) - v(rb0)
  end
  let i = i0
  while ((y[i]*y[i+1]) gt 0) & (i lt i0 + reach)
    let i = i + 1
  end
  let misses = misses + (i ge i0 + reach)
  let delays[j] = (time[i] - y[i]/(y[i+1] - y[i])*tstep - tclk)*1e12
  let j = j + 1
end

* register latch closing after the rising edge, to hold against the earliest move of q
echo "measuring the register close"
let i0 = floor((tzero + 13*tper - 0.2*tper)/tstep)
let y = v(clk) - half
let i = i0
while ((y[i]*y[i+1]) gt 0) & (i lt i0 + reach)
  let i = i + 1
end
let tclk = time[i] - y[i]/(y[i+1] - y[i])*tstep
let i0 = i
let y = v(x1.cn) - half
let i = i0
while ((y[i]*y[i+1]) gt 0) & (i lt i0 + reach)
  let i = i + 1
end
let misses = misses + (i ge i0 + reach)
let latch_close_ps = (time[i] - y[i]/(y[i+1] - y[i])*tstep - tclk)*1e12

* supply power over 32 periods
let ia = floor((tzero + 2*tper)/tstep)
let ib = floor((tzero + 34*tper)/tstep)
let power = -mean(i(vdd)[ia,ib])*vsup

let errors = errors + misses
let hz_skew_ps = skews[0]*1e12
let rz_skew_ps = skews[1]*1e12
let direct_skew_ps = skews[2]*1e12
let skew_ps = vecmax(skews)*1e12
let hz_pair_skew_ps = pairskews[0]*1e12
let rz_pair_skew_ps = pairskews[1]*1e12
let direct_pair_skew_ps = pairskews[2]*1e12
let rz_margin_ps = margin*1e12
let ck_delay_ps = delays[0]
let hz_open_ps = delays[1]
let hz_close_ps = delays[2]
let rz_open_ps = delays[3]
let rz_close_ps = delays[4]
let d_delay_ps = delays[5]
let power_uw = power*1e6
print errors
print hz_skew_ps
print rz_skew_ps
print direct_skew_ps
print skew_ps
print hz_pair_skew_ps
print rz_pair_skew_ps
print direct_pair_skew_ps
print rz_margin_ps
print ck_delay_ps
print hz_open_ps
print hz_close_ps
print rz_open_ps
print rz_close_ps
print d_delay_ps
print latch_close_ps
print power_uw
.endc
.end
