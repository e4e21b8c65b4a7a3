results case: a channel deck
.include ../ip/channel.sp
.end
