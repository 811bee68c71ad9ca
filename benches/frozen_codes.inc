* This opens the loop over the frozen codes and frozen_codes_end.inc closes it. ngspice
* joins every .control block of a deck in order, so the bench's own block between the
* two includes runs at each code that keeps M0 between its flags, with $code set.
* M0's current falls as the code rises, so once FLOOR is high at a code above 0 every
* higher code is out of range too, and those codes are reported without an operating point.
.control
op
let supply = v(vdd)
set supply_level = "$&supply"
set in_range = 0
set floor_code = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $floor_code < 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      if $k <= $code
        alter vd$k dc = $supply_level
      else
        alter vd$k dc = 0
      end
    end

    * The VINT servo integrates, so the operating point is its settled state.
    op
    let ceil_level = v(ceil)
    let floor_level = v(floor)
    let half = v(vdd) / 2
  else
    * Levels that fail the range test below, so the code is reported as skipped
    let ceil_level = 1
    let floor_level = 1
    let half = 0
  end
  if ceil_level < half and floor_level < half
    set in_range = 1
.endc
