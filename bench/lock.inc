* lock.inc: VC at the 90 degree lock of integrator A against the 100 Hz pilot, by bisection from 10 mV
* The deck sets .csparam locktop, the top of the bracket, and lockfallback.
* Without a sign change in the bracket the run fails, or, where
* lockfallback is above zero, goes on at that VC: a start-up fault can take
* the lock away and must still show in the start-up figures. VC stays at the
* lock for the rest of the run.
.control
* Lag of integrator A behind the input at 100 Hz, less 90 degrees
define error(va, vin) -90 - 180 * phase(va / vin) / pi

set low = 0.01
let top = locktop
set high = $&top
alter vgc dc = $low
ac lin 1 100 100
let lowerror = error(v(aoutp) - v(aoutn), v(inp) - v(inn))
set lowerror = $&lowerror
alter vgc dc = $high
ac lin 1 100 100
let higherror = error(v(aoutp) - v(aoutn), v(inp) - v(inn))
if $lowerror * $&higherror >= 0
  if lockfallback <= 0
    echo "error: no lock between $low and $high V, errors $lowerror and $&higherror degrees"
    quit 1
  end
  let middle = lockfallback
  set middle = $&middle
  echo "lock_found = 0"
else
  repeat 40
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vgc dc = $middle
    ac lin 1 100 100
    let middleerror = error(v(aoutp) - v(aoutn), v(inp) - v(inn))
    if $&middleerror * $lowerror > 0
      set low = $middle
    else
      set high = $middle
    end
  end
  echo "lock_found = 1"
  echo "lock_error_deg = $&middleerror"
end
alter vgc dc = $middle
echo "vc_lock_v = $middle"
.endc
