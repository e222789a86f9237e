loop break known answer, return ratio of 1/3 with a loaded drain side and a pole at 100 kHz
.include benches/loop_break.inc

* DIODE NODE
rdiode PG 0 1meg

* DRAIN SIDE
* Half the diode side's conductance, so the return ratio is 0.5 / 1.5.
rdrain D2 0 2meg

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
