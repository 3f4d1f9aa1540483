* broken ladder  a subcircuit that is never defined
* ----------------------------------------------------------------------
* broken_ladder.sp  Deck that ngspice must refuse
* ----------------------------------------------------------------------

vvictim victim_source 0 pwl(0 0 10p 0 60p 1.8)
rvictim victim_source victim_near 150
xline victim_near 0 victim_far 0 no_such_line
cvictim victim_far 0 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 300p 0 0.5p
wrdata wave.txt v(victim_far)
quit
.endc

.end
