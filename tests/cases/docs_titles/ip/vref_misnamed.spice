* vref_other: the title of another cell
.subckt vref_misnamed A B
.ends vref_misnamed
