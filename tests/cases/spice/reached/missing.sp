* Reaches a stage whose include is absent
.include "stage.sp"
.include "absent/nowhere.sp"
