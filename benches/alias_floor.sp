selaaf alias_floor bench -- numerical floor of the alias bench: the 2.54 MHz tone off
* Serves DR-3's recorded floor run (make alias-floor); no row reads it.
* Conditions: as benches/alias.sp, with the first run's tone amplitude at zero; its
*   rejection_db is the most the alias bench could report at this corner.
* Run: two transients of 130 us.
.param ahi=0 aref=0.125
.include benches/alias_runs.inc
.end
