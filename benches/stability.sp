Op-amp and CMFB loop gain inside the resonator

.include chip.inc
.include trim_nodes.inc

* Rin returns to a quiet 0.9 V source through the driver's 50 Ohm
Vsource source 0 0.9
Rinp source inp 50
Rinn source inn 50

* Clock held low
Vclk clk_source 0 0
Rclk clk_source clk 50

* AC test currents for the return ratios, zero at DC so the operating point is
* untouched. The differential one enters the first-stage outputs, where the
* input pair's drain current lands, and the common-mode one enters the drains
* of the CMFB-driven loads M3 and M4.
idmp 0 xdut.xresonator.xcore.xopamp.o1n dc 0 ac 0
idmn xdut.xresonator.xcore.xopamp.o1p 0 dc 0 ac 0
icmp 0 xdut.xresonator.xcore.xopamp.y1n dc 0 ac 0
icmn 0 xdut.xresonator.xcore.xopamp.y1p dc 0 ac 0

.control
* Supply for the tuning pins
op
let code_supply = v(vdd)
set trim_supply = "$&code_supply"
setplot const

* Loop gain by the return ratio of a transconductor. The controlled current
* gm v is compared with the injected test current i: with r = gm v / i the loop
* gain is T = -r / (1 + r). The differential loop is broken at the input pair
* (gm of M1 and M2, with body effect), the CMFB loop at the loads M3 and M4,
* whose gates sit on the CMFB node cmc. The CM loop so found includes the
* weaker positive CM loop through the network and the input pair, which makes
* T negative at DC; phase margin is read at the highest unity crossing.
let pmdm = vector(3)
let pmcm = vector(3)
let fudm = vector(3)
let fucm = vector(3)
let gm1 = 0
let gb1 = 0
let gm2 = 0
let gb2 = 0
let gm3 = 0
let gm4 = 0
let pd = 0
let pc = 0
let fd = 0
let fc = 0
let j = 0
foreach c 0 16 31
  let code_rest = $c
  foreach code_bit 0 1 2 3 4
    let code_level = $trim_supply*(code_rest - 2*floor(code_rest/2))
    alter vt$code_bit $&code_level
    let code_rest = floor(code_rest/2)
  end
  alter idmp acmag = 0
  alter idmn acmag = 0
  alter icmp acmag = 0
  alter icmn acmag = 0
  op
  let const.gm1 = @m.xdut.xresonator.xcore.xopamp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let const.gb1 = @m.xdut.xresonator.xcore.xopamp.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  let const.gm2 = @m.xdut.xresonator.xcore.xopamp.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let const.gb2 = @m.xdut.xresonator.xcore.xopamp.xm2.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  let const.gm3 = @m.xdut.xresonator.xcore.xopamp.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
  let const.gm4 = @m.xdut.xresonator.xcore.xopamp.xm4.msky130_fd_pr__pfet_01v8_lvt[gm]
  destroy all

  * differential loop
  alter idmp acmag = 1
  alter idmn acmag = 1
  ac dec 40 1e5 1e10
  let vt = v(xdut.xresonator.xcore.xopamp.tail)
  let icp = -(const.gm1*(v(xdut.vip)-vt)-const.gb1*vt)
  let icn = -(const.gm2*(v(xdut.vin)-vt)-const.gb2*vt)
  let r = (icp-icn)/2
  let t = -r/(1+r)
  let tm = abs(t)
  let tp = cph(t)*180/pi
  let fr = real(frequency)
  let n = length(tm)
  let i = n-2
  let found = 0
  while i ge 0
    if found eq 0
      if (tm[i]-1)*(tm[i+1]-1) lt 0
        let found = 1
        let x = (1-tm[i])/(tm[i+1]-tm[i])
        let fu = fr[i]+x*(fr[i+1]-fr[i])
        let p = tp[i]+x*(tp[i+1]-tp[i])
        let pw = p-360*floor((p+180)/360)
        let const.pmdm[j] = 180-abs(pw)
        let const.fudm[j] = fu
      end
    end
    let i = i-1
  end
  if found eq 0
    let const.pmdm[j] = 0
  end
  destroy all

  * common-mode loop
  alter idmp acmag = 0
  alter idmn acmag = 0
  alter icmp acmag = 1
  alter icmn acmag = 1
  ac dec 40 1e5 1e10
  let r = -(const.gm3+const.gm4)*v(xdut.xresonator.xcore.xopamp.cmc)/2
  let t = -r/(1+r)
  let tm = abs(t)
  let tp = cph(t)*180/pi
  let fr = real(frequency)
  let n = length(tm)
  let i = n-2
  let found = 0
  while i ge 0
    if found eq 0
      if (tm[i]-1)*(tm[i+1]-1) lt 0
        let found = 1
        let x = (1-tm[i])/(tm[i+1]-tm[i])
        let fu = fr[i]+x*(fr[i+1]-fr[i])
        let p = tp[i]+x*(tp[i+1]-tp[i])
        let pw = p-360*floor((p+180)/360)
        let const.pmcm[j] = 180-abs(pw)
        let const.fucm[j] = fu
      end
    end
    let i = i-1
  end
  if found eq 0
    let const.pmcm[j] = 0
  end
  destroy all
  let pd = pmdm[j]
  let pc = pmcm[j]
  let fd = fudm[j]/1e6
  let fc = fucm[j]/1e6
  echo code $c differential PM $&pd deg at $&fd MHz, CM PM $&pc deg at $&fc MHz
  let j = j+1
end

* figures, worst of the three codes
let opamp_pm_deg = vecmin(pmdm)
let cmfb_pm_deg = vecmin(pmcm)
let opamp_pm_code0_deg = pmdm[0]
let opamp_pm_code16_deg = pmdm[1]
let opamp_pm_code31_deg = pmdm[2]
let cmfb_pm_code0_deg = pmcm[0]
let cmfb_pm_code16_deg = pmcm[1]
let cmfb_pm_code31_deg = pmcm[2]
let opamp_fu_mhz = vecmin(fudm)/1e6
let cmfb_fu_mhz = vecmin(fucm)/1e6
print opamp_pm_deg cmfb_pm_deg opamp_pm_code0_deg opamp_pm_code16_deg opamp_pm_code31_deg
print cmfb_pm_code0_deg cmfb_pm_code16_deg cmfb_pm_code31_deg opamp_fu_mhz cmfb_fu_mhz
.endc

.end
