loop break known answer, operating point not accepted
.include benches/loop_break.inc

* DIODE NODE
rdiode PG 0 1meg

* FORWARD STAGE
gforward N 0 PG 0 1u
rforward N 0 1meg

* RETURNING STAGE
greturn D2 0 N 0 0.5u

Xbreak PG D2 0 loop_break

.control
set num_threads=1
op
.endc
.include benches/loop_measure.inc
.end
