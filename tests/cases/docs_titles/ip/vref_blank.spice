* vref_blank:
.subckt vref_blank A B
.ends vref_blank
