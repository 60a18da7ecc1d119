set XSCHEM_LIBRARY_PATH "[file dirname [info script]]:[file dirname [info script]]/devices:$XSCHEM_SHAREDIR/xschem_library/devices"
