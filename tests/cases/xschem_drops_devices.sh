#!/bin/sh
# Test stand-in for xschem: ends with code 0 and writes a whole .subckt that holds one device only.
while [ $# -gt 0 ]; do
    case "$1" in
        -o) folder=$2; shift ;;
        -N) name=$2; shift ;;
    esac
    shift
done
cat > "$folder/$name" <<'NETLIST'
** sch_path: /nowhere/ldo.sch
.subckt ldo VIN VOUT VSENSE VREF VSS N2 PG
XMB1_1 vbn vbn VSS VSS sg13_hv_nmos w=9.5u l=10u ng=1 m=1
.ends
NETLIST
exit 0
