* This closes the loop that frozen_codes.inc opens. Each code's plots are dropped once
* read: on the extracted core the full vectors of every code ran ngspice out of memory.
.control
  else
    echo "code $code out of range ceil $&ceil_level floor $&floor_level"
  end
  destroy all
end
if $in_range = 0
  echo "no code keeps M0 inside its range at this load"
end
.endc
