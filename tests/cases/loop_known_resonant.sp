loop break known answer, band-pass return ratio peaking at 0.8 at 10 kHz
.include benches/loop_break.inc

* DIODE NODE
rdiode PG 0 1meg

* FORWARD STAGE
* A parallel tank with Q = 1, so the loop is zero at DC and peaks at 10 kHz.
gforward N 0 PG 0 1u
rforward N 0 1meg
lforward N 0 15.9155
cforward N 0 15.9155p

* RETURNING STAGE
greturn D2 0 N 0 0.8u

Xbreak PG D2 0 loop_break

.control
set num_threads=1
op
set loop_started
.endc
.include benches/loop_measure.inc
.end
