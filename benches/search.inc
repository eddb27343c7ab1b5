* ------------------------------------------------------------------------------
* search.inc
* Window trim search on the replica column
* ------------------------------------------------------------------------------
* Steps the code up from 0 with one short run of the three trim cycles each,
* and takes the first code whose replica write of 0 passes, plus one step of
* guard. A code past 7 means the search failed. The run keeps its mismatch
* sample across alterparam and reset. The 20 ps step also caps the simulator's
* own step: with 100 ps the supply ramp was crossed in steps too long, and
* search trials in three mismatch runs stopped with a time step too small.
* A deck that sets search_save to a list of vectors gets each trial's
* waveforms in search_code<N>.txt.

.control
set num_threads=1
let trial = 0
let trim_code = 8
while trial lt 8
  alterparam code=$&trial
  reset
  tran 20p 25.6n
  if $?search_save
    wrdata search_code{$&trial}.txt $search_save
  end
  meas tran search_pass find v(pass) at=25.5n
  meas tran search_vdd find v(vdd) at=25.5n
  if search_pass gt 0.5*search_vdd
    let trim_code = trial + 1
    break
  end
  let trial = trial + 1
end
let trim_failed = 0
if trim_code gt 7
  let trim_failed = 1
end
echo "trim_code = $&trim_code"
echo "trim_failed = $&trim_failed"
.endc
