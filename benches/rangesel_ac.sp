tolvane rangesel_ac: 20 MHz isolation from the off input to y, and the capacitance on a, b and y
* Each of a, b and y meets its source through a resistor that the control part sets to 1 mOhm
* (held) or 1 TOhm (open). Isolation: 1 V of 20 MHz on the off input; y driven through 2 kOhm
* from a DC source, with VDBA1's p input (0.3 pF) on it and the selected input left on its gate
* alone (iso_db); and again with y driven by the on gate from the held selected input (iso_gate_db).
* DC levels 1.2 V on one side and 1.55 V on the other, both ways round. Capacitance at 1 MHz:
* C = -Im(I) / (2 pi f) into a pin carrying 1 V of AC with every other pin held, except that y
* is left open when the pin is the selected input, so that the selected input carries y's side of
* the block too; without the 0.3 pF; all pins at 1.15 V, then at 1.55 V. The DC state is taken
* by op and checked (the range logic at its rails) before each .ac.

vsup vdd 0 {vdd}
vrange range 0 0
vas as 0 1.35 ac 0
vbs bs 0 1.35 ac 0
vys ys 0 1.35 ac 0
ras as a 1e-3
rbs bs b 1e-3
rys ys y 1e-3
cy y 0 0.3p
xdut vdd 0 range a b y rangesel

.control
op
let on = v(vdd)
set on = "$&on"
set rail_err = 0
set iso = -1000
set iso_gate = -1000
set ca = 0
set cb = 0
set cyw = 0
* k = 0: range low, a selected; k = 1: range high, b selected
foreach k 0 1
  if $k = 1
    alter vrange dc = $on
  end
  * isolation
  foreach pair 0 1
    if $pair = 0
      set slev = 1.2
      set olev = 1.55
    else
      set slev = 1.55
      set olev = 1.2
    end
    alter vys dc = $slev
    if $k = 0
      alter vas dc = $slev
      alter vbs dc = $olev
      alter vbs ac = 1
    else
      alter vbs dc = $slev
      alter vas dc = $olev
      alter vas ac = 1
    end
    alter cy = 0.3p
    foreach drive 0 1
      * drive 0: y through 2 kOhm, the selected input open; drive 1: the selected input held, y open
      if $drive = 0
        alter rys = 2e3
        set rsel = 1e12
      else
        alter rys = 1e12
        set rsel = 1e-3
      end
      if $k = 0
        alter ras = $rsel
      else
        alter rbs = $rsel
      end
      op
      if $k = 0
        let err = max(abs(v(xdut.rb) - $on), abs(v(xdut.r)))
      else
        let err = max(abs(v(xdut.rb)), abs(v(xdut.r) - $on))
      end
      if err > $rail_err
        set rail_err = "$&err"
      end
      ac lin 1 20meg 20meg
      if $k = 0
        let db = db(v(y) / v(b))
      else
        let db = db(v(y) / v(a))
      end
      echo "range $k, selected $slev V, off $olev V, drive $drive: y over the off input at 20 MHz $&db dB"
      if $drive = 0
        if db > $iso
          set iso = "$&db"
        end
      else
        if db > $iso_gate
          set iso_gate = "$&db"
        end
      end
      destroy
    end
    alter vas ac = 0
    alter vbs ac = 0
    alter ras = 1e-3
    alter rbs = 1e-3
    alter rys = 1e-3
  end
  * capacitances, without VDBA1's input
  alter cy = 1e-21
  foreach level 1.15 1.55
    alter vas dc = $level
    alter vbs dc = $level
    alter vys dc = $level
    foreach pin 0 1 2
      * pin 0: a, 1: b, 2: y
      if $pin = $k
        alter rys = 1e12
      end
      if $pin = 0
        alter vas ac = 1
      end
      if $pin = 1
        alter vbs ac = 1
      end
      if $pin = 2
        alter vys ac = 1
      end
      op
      if $k = 0
        let err = max(abs(v(xdut.rb) - $on), abs(v(xdut.r)))
      else
        let err = max(abs(v(xdut.rb)), abs(v(xdut.r) - $on))
      end
      if err > $rail_err
        set rail_err = "$&err"
      end
      ac lin 1 1meg 1meg
      if $pin = 0
        let c = -1e15 * imag(i(vas)) / (2 * pi * 1e6)
        if c > $ca
          set ca = "$&c"
        end
      end
      if $pin = 1
        let c = -1e15 * imag(i(vbs)) / (2 * pi * 1e6)
        if c > $cb
          set cb = "$&c"
        end
      end
      if $pin = 2
        let c = -1e15 * imag(i(vys)) / (2 * pi * 1e6)
        if c > $cyw
          set cyw = "$&c"
        end
      end
      echo "range $k, pins at $level V, pin $pin (0 a, 1 b, 2 y): $&c fF"
      destroy
      alter vas ac = 0
      alter vbs ac = 0
      alter vys ac = 0
      alter rys = 1e-3
    end
  end
end
let rail_mv = 1e3 * $rail_err
echo "rail_err_mv = $&rail_mv"
if rail_mv < 10
  echo "iso_db = $iso"
  echo "iso_gate_db = $iso_gate"
  echo "cap_a_ff = $ca"
  echo "cap_b_ff = $cb"
  echo "cap_y_ff = $cyw"
end
.endc
.end
