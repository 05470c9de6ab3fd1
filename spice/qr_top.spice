* qr_top
.include qr_core.spice
.subckt qr_top vbat vss vref
xcore vbat vss vptat ib qr_core
xbuf  vbat vss vptat vref vref ib qr_buf
cwire_vref vref vss 20f
.ends qr_top
