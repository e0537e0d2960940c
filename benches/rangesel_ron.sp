tolvane rangesel_ron: on-resistance of the selected gate over 1.15 to 1.55 V, both paths
* The selected input is held at the level, and about 1 uA is forced from y into it through the
* gate by 1 V across 1 MOhm (a path that gives y a DC level in Newton's first step, where an ideal
* current source into a node held only by gates that start off sent the op at tt, -40 C into gmin
* stepping); Ron = (v(y) - v(input)) / i. The other input sits at 1.35 V (its gate off). range is driven
* from an ideal source at 0 V (selects a) or vdd (selects b). b's level reaches 1.10 V (the logamp's
* floor) and a's 1.87 V (the TIA in overload): both printed beside the row's window.

vsup vdd 0 {vdd}
vrange range 0 0
va a 0 1.35
vb b 0 1.35
vforce f 0 2.35
rforce f y 1meg
xdut vdd 0 range a b y rangesel

.control
* each op makes a new plot, so the running figures are kept as variables
op
let on = v(vdd)
set on = "$&on"
set worst = 0
set rail_err = 0
* k = 0: range low, a selected; k = 1: range high, b selected
foreach k 0 1
  if $k = 1
    alter vrange dc = $on
  end
  set wpath = 0
  foreach level 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.87
    if $k = 0
      alter va dc = $level
    else
      alter vb dc = $level
    end
    let force = $level + 1
    alter vforce dc = $&force
    op
    * the inverters' outputs at their rails show the static logic's DC state
    if $k = 0
      let err = max(abs(v(xdut.rb) - $on), abs(v(xdut.r)))
      let ron = (v(y) - v(a)) / (v(f) - v(y)) * 1meg
    else
      let err = max(abs(v(xdut.rb)), abs(v(xdut.r) - $on))
      let ron = (v(y) - v(b)) / (v(f) - v(y)) * 1meg
    end
    if err > $rail_err
      set rail_err = "$&err"
    end
    let idd = -1e9 * i(vsup)
    echo "range $k, input at $level V: ron $&ron Ohm, y $&v(y) V, supply $&idd nA"
    if $level = 1.10
      set ron110 = "$&ron"
    end
    if $level = 1.87
      set ron187 = "$&ron"
    end
    if $level > 1.12 and $level < 1.60
      if ron > $wpath
        set wpath = "$&ron"
      end
    end
  end
  if $k = 0
    alter va dc = 1.35
    echo "ron_a_max_ohm = $wpath"
    echo "ron_a_overload_ohm = $ron187"
  else
    echo "ron_b_max_ohm = $wpath"
    echo "ron_b_floor_ohm = $ron110"
  end
  if $wpath > $worst
    set worst = $wpath
  end
end
let rail_mv = 1e3 * $rail_err
echo "rail_err_mv = $&rail_mv"
* the figure is withheld unless the range logic sat at its rails at every point
if rail_mv < 10
  echo "ron_max_ohm = $worst"
end
.endc
.end
