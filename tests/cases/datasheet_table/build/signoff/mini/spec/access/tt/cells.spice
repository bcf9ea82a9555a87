* cadet_column, extracted by Magic
.subckt cadet_column A B
.ends
