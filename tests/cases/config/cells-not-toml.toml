# A cell list cut short inside a list
[own]
flavours = ["01v8", "01v8_lvt",
