.subckt array_switch ARR_N VDDA VDDAR

* HEADER
xhdr VDDAR ARR_N VDDA VDDA sg13_lv_pmos w=4u l=0.13u       ; the array draws only write and leakage current

* RETENTION ELEMENT
* A thick-oxide PMOS diode in parallel with the header. With the header off, VDDAR falls until
* the array's leakage is what the diode passes.
xdiode VDDAR VDDAR VDDA VDDA sg13_hv_pmos w=2u l=0.5u      ; rail 0.60 V at ss_cold, 0.84 V at ff_hot

.ends array_switch
