* if_feedback stand-in for the loop_gain bench, ideal resistors with values feedback_* from the test

.subckt if_feedback src_p src_n out_p out_n vss
rfp out_p src_p {feedback_rf}
rfn out_n src_n {feedback_rf}
rg src_p src_n {feedback_rg}
.ends
