* qr_top: quotaref, the whole reference (architecture.md, "Blocks and ports"). Hand-written.
* Ports: vbat vss vref. The core's vptat drives the buffer, a unity-gain NMOS-input 5T OTA
* whose inverting input inn is tied to its output here (qr_buf keeps inn as a port so that the
* phase-margin bench can break the loop).
.include qr_core.spice
.subckt qr_top vbat vss vref
xcore vbat vss vptat ib qr_core
xbuf  vbat vss vptat vref vref ib qr_buf
cwire_vref vref vss 20f
.ends qr_top
