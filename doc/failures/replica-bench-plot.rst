Replica bench read a vector from the wrong plot
===============================================

Once its transient completed at slow (make blocks, schematic, 372c95e's
circuits), benches/blocks/replica_tb.sp stopped with 'RHS ... invalid' on
dc_en_hi_mv. The vector dc_en_lo_mv was made in the plot of the first run
(tran2), and the second run's expression read it from the current plot,
where it does not exist. Earlier runs never reached that line, because the
transient stopped first (failure note "Rounding noise of the p+/n-well
diode stalled every lane run").

Fix: the expression reads tran2.dc_en_lo_mv. The bench then completed at
all four corners and printed the main tap's skew against the echo.
