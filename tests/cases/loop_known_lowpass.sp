loop break known answer, positive return ratio of 0.5 with a pole at 100 kHz
.include benches/loop_break.inc

* DIODE NODE
rdiode PG 0 1meg

* FORWARD STAGE
* Sinks current from N as PG rises, as the pfet mirror does.
gforward N 0 PG 0 1u
rforward N 0 1meg
cforward N 0 1.5915p

* RETURNING STAGE
greturn D2 0 N 0 0.5u

Xbreak PG D2 0 loop_break

.control
set num_threads=1
op
set loop_started
.endc
.include benches/loop_measure.inc
.end
