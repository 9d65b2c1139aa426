# symbols of the blocks, of the driver's primitive instances, of the gallery, and xschem's devices
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/driver
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/primitives
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
