* Offset bench test: a loop of runs, each with its own draw
* =============================================================================
* loop_draws.sp: divider whose upper resistor each run alters
* =============================================================================
* Run beside runs.inc and draws.inc as the offset bench writes them.

v1 a 0 1
r1 a b 1k
r2 b 0 1k
.op
.control
set num_threads=1
.include runs.inc
foreach tag $runs
  destroy all
.include draws.inc
  run
  let divided = v(b)
  echo "divided $tag = $&divided"
  wrdata {$tag}.txt v(b)
end
quit
.endc
.end
