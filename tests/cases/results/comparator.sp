results case: a block deck
.include ../ip/comparator.sp
.end
