* Banmira sequencer with search and check unused, its trim pins on the fixture's trim nets and its outputs loaded
* The fixture drives the level DAC pins at code 0, which is the sequencer's level outside a search.
Xseq clk rst_n start above_lo above_hi inject test_en test_pass test_fail
+ 0 trim2 trim1 trim0 seq_trim2 seq_trim1 seq_trim0 search_done in_range
+ 0 above_level inject2 freeze_en hold
+ seq_level7 seq_level6 seq_level5 seq_level4 seq_level3 seq_level2 seq_level1 seq_level0
+ seq_cosim
Cpass test_pass 0 5f
Cfail test_fail 0 5f
Cseq_trim2 seq_trim2 0 5f
Cseq_trim1 seq_trim1 0 5f
Cseq_trim0 seq_trim0 0 5f
Cdone search_done 0 5f
Crange in_range 0 5f
Cseq_level7 seq_level7 0 5f
Cseq_level6 seq_level6 0 5f
Cseq_level5 seq_level5 0 5f
Cseq_level4 seq_level4 0 5f
Cseq_level3 seq_level3 0 5f
Cseq_level2 seq_level2 0 5f
Cseq_level1 seq_level1 0 5f
Cseq_level0 seq_level0 0 5f
