* Banmira sequencer with the search unused, its trim pins on the fixture's trim nets and its outputs loaded
Xseq clk rst_n start above_lo above_hi inject test_en test_pass test_fail
+ 0 trim2 trim1 trim0 seq_trim2 seq_trim1 seq_trim0 ref_sel2 ref_sel1 ref_sel0
+ search_done in_range ref_code5 ref_code4 ref_code3 ref_code2 ref_code1 ref_code0
+ seq_cosim
Cpass test_pass 0 5f
Cfail test_fail 0 5f
Cseq_trim2 seq_trim2 0 5f
Cseq_trim1 seq_trim1 0 5f
Cseq_trim0 seq_trim0 0 5f
Cref_sel2 ref_sel2 0 5f
Cref_sel1 ref_sel1 0 5f
Cref_sel0 ref_sel0 0 5f
Cdone search_done 0 5f
Crange in_range 0 5f
Cref_code5 ref_code5 0 5f
Cref_code4 ref_code4 0 5f
Cref_code3 ref_code3 0 5f
Cref_code2 ref_code2 0 5f
Cref_code1 ref_code1 0 5f
Cref_code0 ref_code0 0 5f
