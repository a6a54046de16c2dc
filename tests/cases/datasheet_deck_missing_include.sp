missing include
.include nothere.inc
.end
