* ac bench of the ddcc conveyor
* ==============================================================================
* ac.sp    Follower bandwidth and peaking from Y1 into 10 pF
* ==============================================================================

*@stimulus ac_input=y1

.control
ac dec 100 1 1meg
let gain_db = db(v(x))
let low_db = gain_db[0]
meas ac f3db_hz when gain_db=low_db-3.0103 fall=1
let peaking_db = vecmax(gain_db) - low_db
print low_db peaking_db
.endc
.end
