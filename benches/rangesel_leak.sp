tolvane rangesel_leak: leakage of the off gate into y, and the DC error it makes across 2 kOhm
* y and the selected input are held at one level by ideal sources, so the on gate carries no
* current and vy takes all that the block draws from y (the off gate's channel and the junctions
* on y); the off input sits at the other level. Levels 1.2 V and 1.55 V, both ways round, with each
* input selected in turn. The error is that current across 2 kOhm (the row's Ron limit): the
* offset at y when y is driven through 2 kOhm.

vsup vdd 0 {vdd}
vrange range 0 0
va a 0 1.2
vb b 0 1.55
vy y 0 1.2
xdut vdd 0 range a b y rangesel

.control
op
let on = v(vdd)
set on = "$&on"
set worst = 0
set rail_err = 0
set supply = 0
* k = 0: range low, a selected, b off; k = 1: range high, b selected, a off
foreach k 0 1
  if $k = 1
    alter vrange dc = $on
  end
  foreach pair 0 1
    * pair 0: y 1.2 V, off input 1.55 V; pair 1: y 1.55 V, off input 1.2 V
    if $pair = 0
      set ylev = 1.2
      set olev = 1.55
    else
      set ylev = 1.55
      set olev = 1.2
    end
    alter vy dc = $ylev
    if $k = 0
      alter va dc = $ylev
      alter vb dc = $olev
    else
      alter vb dc = $ylev
      alter va dc = $olev
    end
    op
    if $k = 0
      let err = max(abs(v(xdut.rb) - $on), abs(v(xdut.r)))
      let ioff = -1e12 * i(vb)
    else
      let err = max(abs(v(xdut.rb)), abs(v(xdut.r) - $on))
      let ioff = -1e12 * i(va)
    end
    if err > $rail_err
      set rail_err = "$&err"
    end
    * current out of the block into y's source: positive when the block pulls y up
    let iy = 1e12 * i(vy)
    let idd = -1e9 * i(vsup)
    echo "range $k, y $ylev V, off input $olev V: into y $&iy pA, out of the off input $&ioff pA, supply $&idd nA"
    if abs(iy) > abs($worst)
      set worst = "$&iy"
    end
    if abs(idd) > $supply
      set supply = "$&idd"
    end
  end
end
let rail_mv = 1e3 * $rail_err
echo "rail_err_mv = $&rail_mv"
echo "supply_na = $supply"
if rail_mv < 10
  let nv = 2e3 * $worst * 1e-3
  echo "leak_y_pa = $worst"
  echo "leak_err_nv = $&nv"
end
.endc
.end
