* idd: active supply current of the whole macro, LO running, sequencer awake
*------------------------------------------------------------------------------
* idd.sp   Active current of ilorcn, the sum of its two parts
*------------------------------------------------------------------------------
* The sequencer as kit cells costs about 17 ms of CPU a time step, so the LO's 5 ps steps cannot
* carry it (120 ns would take 6 minutes). The two parts are measured in two circuits of one run
* instead, each averaged over its own whole periods, and added: the sequencer and its buffers
* awake with CLK running (idd_seq.sp, the whole macro, VDDD on its own source) and the analog part
* with the LO running (idd_analog.sp). They are independent: the awake sequencer holds EN_PD and
* EN_FC static and low, the analog part does not load CLK, and the supplies are ideal sources.
* benches/idd.sh composes both parts with the corner's models and runs this deck.
.control
source idd_seq.cir
source idd_analog.cir
let idd = $idd_analog_ma + $idd_seq_ma
echo "idd_ma = $&idd"
.endc
.end
