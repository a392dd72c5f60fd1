# xschem set-up for Sontank: the kit's symbols and models, and this folder's
# own block symbols. Each schematic netlists as a .subckt of its own name.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set top_is_subckt 1
set spiceprefix 1
