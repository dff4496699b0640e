* Two sections; each section header is a name, and lib/tt is a folder, not a file
.lib tt
.include "tt/corner.sp"
.endl tt

.lib ss
.include "ss/corner.sp"
.endl ss
