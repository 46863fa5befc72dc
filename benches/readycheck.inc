* start state of the sequencer
if v(ready)[0] < 0.8 | v(xdut.bias_en)[0] < 0.8 | v(xdut.clamp)[0] > 0.8
  echo Error: the sequencer did not start in its ready state
  quit 1
end
echo start state: ready, bias on, clamps open
