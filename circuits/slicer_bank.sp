* Slicer bank
.subckt slicer_bank inp inn cka ckb
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7
+ midb0 midb1 midb2 midb3 midb4 midb5 midb6 midb7
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7
+ msb lsb vdd_bank vdd_latch vss params: mismatch_lo=0 mismatch_mid=0 mismatch_hi=0

* lower threshold
xslo inp inn cka ckb lop lon vdd_bank vss slicer mismatch={mismatch_lo}
xtlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 cka ckb lop lon vdd_bank vss trim_dac
xllo lon lop t0 vdd_latch vss sr_latch

* centre threshold
xsmid inp inn cka ckb midp midn vdd_bank vss slicer mismatch={mismatch_mid}
xtmid mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 midb0 midb1 midb2 midb3 midb4 midb5 midb6 midb7 cka ckb midp midn vdd_bank vss trim_dac
xlmid midn midp t1 vdd_latch vss sr_latch

* upper threshold
xshi inp inn cka ckb hip hin vdd_bank vss slicer mismatch={mismatch_hi}
xthi hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 cka ckb hip hin vdd_bank vss trim_dac
xlhi hin hip t2 vdd_latch vss sr_latch

* Gray decode
xdec t0 t1 t2 msb lsb vdd_latch vss therm_dec
.ends slicer_bank
