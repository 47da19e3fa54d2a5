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

* Injection points for Middlebrook's double injection. Each voltage source
* sits across one of the op-amp's test resistors (RG1, RG2 in series with
* the pair's gates, RCM between the CMFB output and the load gates), so at DC
* it only shorts a resistor that carries no current. The current sources
* enter the driving side of each break.
vzp xdut.xresonator.xcore.xopamp.gp xdut.vip dc 0 ac 0
vzn xdut.xresonator.xcore.xopamp.gn xdut.vin dc 0 ac 0 180
izp 0 xdut.vip dc 0 ac 0
izn 0 xdut.vin dc 0 ac 0 180
vzc xdut.xresonator.xcore.xopamp.cmg xdut.xresonator.xcore.xopamp.cmc dc 0 ac 0
izc 0 xdut.xresonator.xcore.xopamp.cmc dc 0 ac 0

.control
* Supply for the tuning pins
op
let code_supply = v(vdd)
set trim_supply = "$&code_supply"
setplot const

* Loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage injection (Tv, ratio
* of the returned to the injected voltage) and a current injection (Ti, ratio
* of the current into the driving side to the current into the loaded side).
* No term divides by 1 + T, so a large or negative DC loop gain reads true.
let pmdm = vector(3)
let pmcm = vector(3)
let fudm = vector(3)
let fucm = vector(3)
let gmdm = vector(3)
let gmcm = vector(3)
let dcdm = vector(3)
let dccm = vector(3)
let loop_t = vector(2)
let j = 0
foreach c 0 16 31
  let code_rest = $c
  foreach code_bit 0 1 2 3 4
    let code_level = $trim_supply*(code_rest - 2*floor(code_rest/2))
    alter vt$code_bit $&code_level
    let code_rest = floor(code_rest/2)
  end

  foreach loop 1 2
    set loop_name = differential
    if $loop eq 2
      set loop_name = common-mode
    end

    * voltage injection
    if $loop eq 1
      alter vzp acmag = 0.5
      alter vzn acmag = 0.5
    else
      alter vzc acmag = 1
    end
    ac dec 40 1e5 1e10
    if $loop eq 1
      let tv = -(v(xdut.vip)-v(xdut.vin))/(v(xdut.xresonator.xcore.xopamp.gp)-v(xdut.xresonator.xcore.xopamp.gn))
      alter vzp acmag = 0
      alter vzn acmag = 0
      alter izp acmag = 0.5
      alter izn acmag = 0.5
    else
      let tv = -v(xdut.xresonator.xcore.xopamp.cmc)/v(xdut.xresonator.xcore.xopamp.cmg)
      alter vzc acmag = 0
      alter izc acmag = 1
    end
    set tv_plot = $curplot

    * current injection
    ac dec 40 1e5 1e10
    if $loop eq 1
      let load_p = -i(vzp)
      let load_n = -i(vzn)
      let ti = ((0.5-load_p)-(-0.5-load_n))/(load_p-load_n)
      alter izp acmag = 0
      alter izn acmag = 0
    else
      let load_c = -i(vzc)
      let ti = (1-load_c)/load_c
      alter izc acmag = 0
    end
    let tvc = {$tv_plot}.tv
    let t = (tvc*ti-1)/(tvc+ti+2)
    let tm = abs(t)
    let tp = cph(t)*180/pi
    let fr = real(frequency)
    let n = length(tm)
    let dc_t = real(t[0])

    * Every unity crossing, then the margin at the highest one
    let k = 1
    let last_pm = 0
    let last_fu = 0
    let found = 0
    while k lt n
      if (tm[k-1]-1)*(tm[k]-1) le 0
        let x = (1-tm[k-1])/(tm[k]-tm[k-1])
        let fu = fr[k-1]+x*(fr[k]-fr[k-1])
        let p = tp[k-1]+x*(tp[k]-tp[k-1])
        let pw = p-360*floor((p+180)/360)
        let last_pm = 180-abs(pw)
        let last_fu = fu
        let found = found+1
        let fu_mhz = fu/1e6
        echo "code $c $loop_name loop: unity crossing at $&fu_mhz MHz, phase $&pw deg"
      end
      let k = k+1
    end

    * Gain margin at every phase crossing above the highest unity crossing
    let margin = 1e3
    let k = 1
    while k lt n
      if fr[k] gt last_fu
        let w0 = tp[k-1]-360*floor((tp[k-1]+180)/360)
        let w1 = tp[k]-360*floor((tp[k]+180)/360)
        if abs(w1-w0) ge 180
          let gx = -db(tm[k])
          if gx lt margin
            let margin = gx
          end
        end
      end
      let k = k+1
    end
    if margin ge 1e3
      echo "code $c $loop_name loop: no phase crossing above the unity crossing"
    end
    set loop_pm = "$&last_pm"
    set loop_fu = "$&last_fu"
    set loop_gm = "$&margin"
    set loop_dc = "$&dc_t"
    set loop_n = "$&found"
    destroy all
    setplot const
    if $loop eq 1
      let pmdm[j] = $loop_pm
      let fudm[j] = $loop_fu
      let gmdm[j] = $loop_gm
      let dcdm[j] = $loop_dc
    else
      let pmcm[j] = $loop_pm
      let fucm[j] = $loop_fu
      let gmcm[j] = $loop_gm
      let dccm[j] = $loop_dc
    end
    if $loop_n eq 0
      echo "Error: code $c $loop_name loop has no unity crossing"
    end
  end
  let pd = pmdm[j]
  let pc = pmcm[j]
  let fd = fudm[j]/1e6
  let fc = fucm[j]/1e6
  let gd = gmdm[j]
  let gc = gmcm[j]
  let td = dcdm[j]
  let tc = dccm[j]
  echo "code $c: differential PM $&pd deg at $&fd MHz, GM $&gd dB, DC loop gain $&td"
  echo "code $c: common-mode PM $&pc deg at $&fc MHz, GM $&gc dB, DC loop gain $&tc"
  let j = j+1
end

* figures, worst of the three codes
let opamp_pm_deg = vecmin(pmdm)
let cmfb_pm_deg = vecmin(pmcm)
let opamp_gm_db = vecmin(gmdm)
let cmfb_gm_db = vecmin(gmcm)
let opamp_dc_loop_gain = vecmin(dcdm)
let cmfb_dc_loop_gain = vecmin(dccm)
let opamp_pm_code0_deg = pmdm[0]
let opamp_pm_code16_deg = pmdm[1]
let opamp_pm_code31_deg = pmdm[2]
let cmfb_pm_code0_deg = pmcm[0]
let cmfb_pm_code16_deg = pmcm[1]
let cmfb_pm_code31_deg = pmcm[2]
let opamp_fu_mhz = vecmin(fudm)/1e6
let cmfb_fu_mhz = vecmin(fucm)/1e6
print opamp_pm_deg cmfb_pm_deg opamp_gm_db cmfb_gm_db opamp_dc_loop_gain cmfb_dc_loop_gain
print opamp_pm_code0_deg opamp_pm_code16_deg opamp_pm_code31_deg
print cmfb_pm_code0_deg cmfb_pm_code16_deg cmfb_pm_code31_deg opamp_fu_mhz cmfb_fu_mhz
.endc

.end
