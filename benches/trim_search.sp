* PRODUCTION TRIM SEARCH
* Searches the eight codes at the corner's process, 1.2 V and 27 C, for the
* largest supply current that does not exceed the ceiling, then restores the
* corner's own supply and temperature with the chosen code. ngspice applies
* signoff's .temp again at every reset and drops an alter of a source, so the
* supply moves by alterparam and the temperature is given after every reset.
.control
* Vectors live in the plot of one analysis, so every value that must outlive
* a reset is kept as a shell variable. The ceiling comes from sizing.sp.
op
let value = v(vdd_board)
set corner_vdd = "$&value"
let value = v(temper_sense)
set corner_temp = "$&value"

set chosen = -1
set chosen_ma = -1
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  alterparam vdd = 1.2
  reset
  option temp = 27
  op
  let step_ma = -1000 * i(vsupply)
  let step_temp = v(temper_sense)
  let step_vdd = v(vdd_board)
  echo "search step: code $code temp $&step_temp vdd $&step_vdd idd_ma $&step_ma"
  if step_ma <= $search_ceiling_ma
    if step_ma > $chosen_ma
      set chosen = $code
      set chosen_ma = "$&step_ma"
    end
  end
end

* No code meets the ceiling: measure at the least current, and let the
* trim check fail the run with its message.
if $chosen < 0
  echo "search: no code meets the ceiling"
  set chosen = 7
end

alterparam trim_code = $chosen
alterparam vdd = $corner_vdd
reset
option temp = $corner_temp
echo "search_ceiling_ma = $search_ceiling_ma"
echo "trim_code = $chosen"
.endc
