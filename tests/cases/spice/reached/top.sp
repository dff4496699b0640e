* Top of the include tree: a library section and a stage that reaches the library again
.lib "lib/library.sp" tt
.include "stage.sp"
