# No kit table at all
[own]
flavours = ["01v8"]
kinds = ["inv"]
