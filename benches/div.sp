CML divider range and power, driven by the oscillator buffer

* Blocks around the divider
* Only cml_div2 is a cell of this sign-off, so the others are read from the project.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/vco_buf.spice
.include $ROOT/cells/cml2cmos.spice

* Tank swing and source impedance
* 0.6 V differential peak lies below the smallest tank swing of any band and control point on the vco bench
* (0.65 V slow, 1.01 V tt, 1.24 V fast). Each side is fed through 200 ohm, the tank's loss at Q = 11 with 0.4 nH
* at 7.35 GHz.
.param swing=0.6 rtank=200

* Supplies, the divider's own apart
vdiv vdiv 0 {vdd}
vbuf vbuf 0 {vdd}
vaux vaux 0 {vdd}

* Tank stand-in about VDD
vtp tps 0 sin({vdd} {swing/2} 7.35g)
vtn tns 0 sin({vdd} {-swing/2} 7.35g)
rtp tps tp {rtank}
rtn tns tn {rtank}

* Bias, with the outputs this bench does not use held in their blocks' mirror inputs
ven en 0 {vdd}
xbias en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vaux 0 bias
xlvco ibvco ibvco 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xlamp ibamp ibamp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlref iref iref 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Buffer with its wiring and 100 fF output load a side, as on the vco bench
xbuf tp tn ckp ckn ibbuf vbuf 0 vco_buf
xwp ckp 0 cparasitic c=15f
xwn ckn 0 cparasitic c=15f
xloadp ckp 0 cap_cmim w=8.1u l=8.1u
xloadn ckn 0 cap_cmim w=8.1u l=8.1u

* Divider and converter
xdiv ckp ckn d2p d2n ibdiv vdiv 0 cml_div2
xc2c d2p d2n d2 ibc2c vaux 0 cml2cmos
xwd2 d2 0 cparasitic c=3f

* First TSPC stage's clock gates
* The stage loads only the converter's output, which the divider does not see, so about 20 fF stands in for it.
xtclk d2 0 cparasitic c=20f

* Start state
* The clock starts at its crossing, so the coupling capacitors charge with no offset. Only the outputs are held
* apart during the operating point, because their track pair then sets the master, and inner nets of an extracted
* layout need not keep their names.
.ic v(d2p)={vdd} v(d2n)={vdd-0.5}

.csparam vdd_now={vdd}
.csparam swing_now={swing}
.option num_threads=1 method=trap

.control
* Counts and limits
* Every output period must lie within 1% of two input periods. Well inside its range a locked divider repeats
* within 0.1% at 50 steps a cycle, a lost or extra input cycle moves a period by 50%, and a divider beating against
* its own self-oscillation moves its periods by about its frequency offset. Near its upper edge the divider can
* take some 20 input cycles to pull in from the start state, so 16 cycles of settling read fmax a little low.
let settle = 16
let cycles = 16
let steps = 50
let tolerance = 0.01
let hysteresis = 0.05
let refinements = 3

* Grid from 2 to 12 GHz, and the power point inside the loop's range
* Each edge found on the 0.5 GHz grid is refined three times by halving, to 1/16 GHz.
let fpower = 7.35e9
let npoints = 21
let freqs = vector(npoints)*0.5e9 + 2e9
let verdict = vector(npoints)*0

* Stages: 0 power point, 1 grid, 2 upper edge, 3 lower edge
let stage = 0
let index = 0
let pass = 0
let fin = fpower
let power = -1
let anchor = 0
let fmax = 0
let fmin = 0
let fail_high = 0
let fail_low = 0
let tries = 0
let amplitude = swing_now/2

save d2p d2n vdiv#branch

while stage < 4
  let period = 1/fin
  let tstep = period/steps
  let tfrom = settle*period
  let tstop = (settle + cycles)*period
  alter @vtp[sin] = [ $&vdd_now $&amplitude $&fin ]
  alter @vtn[sin] = [ $&vdd_now -$&amplitude $&fin ]
  tran $&tstep $&tstop 0 $&tstep

  * Find the rising output edges after settling
  * A rising crossing of +hysteresis counts only after the output has been below -hysteresis, so clock
  * feed-through and a latch resting near balance give no edges.
  let vout = v(d2p) - v(d2n)
  let isupply = vdiv#branch
  let t = time
  let n = length(t)
  let edges = vector(cycles)*0
  let nedges = 0
  let armed = 0
  let low = 1e3
  let high = -1e3
  let charge = 0
  let k = 1
  while k < n
    if t[k-1] >= tfrom
      let charge = charge + (isupply[k] + isupply[k-1])*(t[k] - t[k-1])/2
    end
    if t[k] >= tfrom
      if vout[k] < low
        let low = vout[k]
      end
      if vout[k] > high
        let high = vout[k]
      end
      if vout[k] < -hysteresis
        let armed = 1
      end
      if (armed = 1) & (vout[k] >= hysteresis)
        if nedges < cycles
          let edges[nedges] = t[k-1] + (hysteresis - vout[k-1])*(t[k] - t[k-1])/(vout[k] - vout[k-1])
        end
        let nedges = nedges + 1
        let armed = 0
      end
    end
    let k = k + 1
  end

  * Check every period against two input periods, with no edge missing
  let good = 0
  let worst = 1
  if (nedges >= cycles/2 - 1) & (nedges <= cycles/2 + 1)
    let worst = 0
    let j = 1
    while j < nedges
      let error = abs((edges[j] - edges[j-1])/(2*period) - 1)
      if error > worst
        let worst = error
      end
      let j = j + 1
    end
    if worst <= tolerance
      let good = 1
    end
  end
  let fghz = fin/1e9
  let worst_pct = worst*100
  echo "point $&fghz GHz: $&nedges edges, worst period error $&worst_pct %, output $&low to $&high V, divides $&good"

  * Keep the supply power over whole cycles at the power point
  if stage = 0
    let power = -charge/(tstop - tfrom)*vdd_now*1e3
  end
  let pass = good
  destroy all

  * Choose the next point
  if stage = 0
    let anchor = pass
    let stage = 1
    let fin = freqs[0]
  else
    if stage = 1
      let verdict[index] = pass
      let index = index + 1
      if index < npoints
        let fin = freqs[index]
      else
        * Walk out from the power point to the first failing point on each side
        let stage = 4
        if anchor = 1
          let fmax = fpower
          let fail_high = 0
          let i = 0
          while i < npoints
            if (freqs[i] > fpower) & (fail_high = 0)
              if verdict[i] = 1
                let fmax = freqs[i]
              else
                let fail_high = freqs[i]
              end
            end
            let i = i + 1
          end
          let fmin = fpower
          let fail_low = 0
          let i = npoints - 1
          while i >= 0
            if (freqs[i] < fpower) & (fail_low = 0)
              if verdict[i] = 1
                let fmin = freqs[i]
              else
                let fail_low = freqs[i]
              end
            end
            let i = i - 1
          end
          let tries = 0
          if fail_high > 0
            let stage = 2
            let fin = (fmax + fail_high)/2
          else
            if fail_low > 0
              let stage = 3
              let fin = (fmin + fail_low)/2
            end
          end
        end
      end
    else
      * Halve the gap at an edge
      if stage = 2
        if pass = 1
          let fmax = fin
        else
          let fail_high = fin
        end
        let tries = tries + 1
        if tries < refinements
          let fin = (fmax + fail_high)/2
        else
          let tries = 0
          let stage = 4
          if fail_low > 0
            let stage = 3
            let fin = (fmin + fail_low)/2
          end
        end
      else
        if pass = 1
          let fmin = fin
        else
          let fail_low = fin
        end
        let tries = tries + 1
        if tries < refinements
          let fin = (fmin + fail_low)/2
        else
          let stage = 4
        end
      end
    end
  end
end

* Figures
* With no division at the power point there is no range, so neither edge is printed and the row fails.
if anchor = 1
  let fmax_ghz = fmax/1e9
  let fmin_ghz = fmin/1e9
  echo "fmax_ghz = $&fmax_ghz"
  echo "fmin_ghz = $&fmin_ghz"
else
  echo "no division at the power point, no range"
end
echo "power_mw = $&power"
.endc

.end
