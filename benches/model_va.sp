* model: the PA model of one range, with and without its bias term, driven by an envelope
.model pa oshtide_pa @card@
.model pa_static oshtide_pa @static_card@

@source@
Npa in_i in_q out_i out_q pa
Npa_static in_i in_q static_i static_q pa_static

.control
pre_osdi @osdi@
set num_threads=1
set wr_vecnames
set wr_singlescale
tran @step@ @stop@ 0 @largest@
let lin-tstep = @step@
linearize
wrdata @record@ in_i in_q out_i out_q static_i static_q
.endc
.end
