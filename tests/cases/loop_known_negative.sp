loop break known answer, negative return ratio of -0.2
.include benches/loop_break.inc

* DIODE NODE
rdiode PG 0 1meg

* FORWARD STAGE
gforward 0 N PG 0 1u
rforward N 0 1meg
cforward N 0 1.5915p

* RETURNING STAGE
greturn D2 0 N 0 0.2u

Xbreak PG D2 0 loop_break

.control
set num_threads=1
op
set loop_started
.endc
.include benches/loop_measure.inc
.end
