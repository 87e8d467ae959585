* oppoint.inc: operating point of the biquad bench at the present VC, checked against its intended state
* The deck sets .csparam supply and commonmode. Each window holds every
* corner's operating point with room, and a latched or unsettled state
* leaves at least one of them.
.control
op
let outputs = (v(aoutp) + v(aoutn)) / 2 - commonmode
if outputs < -0.05 or outputs > 0.05
  echo "error: the operating point is not the intended one: the outputs' common mode less VCM is $&outputs V, outside -0.05 to 0.05 V"
  quit 1
end
let grounds = (v(asump) + v(asumn)) / 2 - commonmode
if grounds < -0.05 or grounds > 0.05
  echo "error: the operating point is not the intended one: the virtual grounds' common mode less VCM is $&grounds V, outside -0.05 to 0.05 V"
  quit 1
end
let outputsb = (v(outp) + v(outn)) / 2 - commonmode
if outputsb < -0.05 or outputsb > 0.05
  echo "error: the operating point is not the intended one: integrator B's common mode less VCM is $&outputsb V, outside -0.05 to 0.05 V"
  quit 1
end
let first = supply - (v(xota.x1a) + v(xota.x1b)) / 2
if first < 0.1 or first > 0.8
  echo "error: the operating point is not the intended one: VDD less the first-stage outputs' common mode is $&first V, outside 0.1 to 0.8 V"
  quit 1
end
let feedback = supply - v(xota.cmc)
if feedback < 0.15 or feedback > 0.85
  echo "error: the operating point is not the intended one: VDD less the feedback node CMC is $&feedback V, outside 0.15 to 0.85 V"
  quit 1
end
let tail = v(xota.tail)
if tail < 0.15 or tail > 0.6
  echo "error: the operating point is not the intended one: the OTA's tail is $&tail V, outside 0.15 to 0.6 V"
  quit 1
end
let startup = v(xota.su)
if startup < -0.01 or startup > 0.05
  echo "error: the operating point is not the intended one: the start-up node SU is $&startup V, outside -0.01 to 0.05 V"
  quit 1
end
.endc
