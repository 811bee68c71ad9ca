* This closes the loop that frozen_codes.inc opens. Each code's plots are dropped once
* read: on the extracted core the full vectors of every code ran ngspice out of memory.
.control
  else
    if $floor_code >= 0
      echo "code $code out of range (not simulated, FLOOR was high at code $floor_code)"
    else
      echo "code $code out of range ceil $&ceil_level floor $&floor_level"
      if floor_level > half and $code > 0
        set floor_code = $code
      end
    end
  end
  destroy all
end
if $in_range = 0
  echo "no code keeps M0 inside its range at this load"
end
.endc
