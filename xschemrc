append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/xschem
