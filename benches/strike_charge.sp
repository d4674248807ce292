*-----------------------------------------------------------------------
* strike_charge.sp : fixed strike charge of every strike bench
*-----------------------------------------------------------------------
* Three times the critical charge of the plain pair in qcrit.sp
* (11.06 fC at tt, 1.2 V, 27 C; the node at 1 is the weaker one).
* Held at every corner.

.param qstrike = 33.2e-15
