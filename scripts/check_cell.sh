#!/usr/bin/env bash
# Quick developer loop for one cell: build, Magic DRC between taps, KLayout deck, LVS.
# Usage: scripts/check_cell.sh CELL      (outputs under build/dev/CELL)
set -u
c=$1; root=$(cd "$(dirname "$0")/.." && pwd)
rc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
d=$root/build/dev/$c; rm -rf "$d"; mkdir -p "$d"; cd "$d"
CELL=$c OUT=$d ROOT=$root magic -dnull -noconsole -rcfile $rc $root/scripts/build_cell.tcl </dev/null >build.log 2>&1
grep -q "BUILD_OK" build.log && [ -f $c.gds ] || { grep -E "BUILD|rror" build.log; echo "BUILD FAILED"; exit 1; }
W=$(awk '/FIXED_BBOX/{print $5/200}' $c.mag)
X2=$(python3 -c "print(round(0.46+$W,3))")
TOP=drc_$c GDS=$d/drc.gds PATHS=$d REPORT=drc.rpt PLACE="{sky130_fd_sc_hd__tapvpwrvgnd_1 0 0 {}} {$c 0.46 0 {}} {sky130_fd_sc_hd__tapvpwrvgnd_1 $X2 0 {}}" \
  magic -dnull -noconsole -rcfile $rc $root/scripts/drc_magic.tcl </dev/null >drc.log 2>&1
echo "width $W um; magic $(grep DRC_COUNT drc.rpt)"; grep -v DRC_COUNT drc.rpt | head -20
klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=drc.gds -rd top_cell=drc_$c -rd report=kl.lyrdb -rd feol=true -rd beol=true -rd offgrid=true -rd thr=4 >kl.log 2>&1
echo "klayout items: $(grep -c '<item>' kl.lyrdb)"
python3 - <<'P'
import re
t=open('kl.lyrdb').read()
for it in re.findall(r'<item>.*?</item>',t,re.S)[:20]:
    c=re.search(r'<category>(.*?)</category>',it).group(1); v=re.search(r'<value>(.*?)</value>',it)
    print('  ',c, v.group(1)[:100] if v else '')
P
CELL=$c DIR=$d MODE=lvs magic -dnull -noconsole -rcfile $rc $root/scripts/extract.tcl </dev/null >ext.log 2>&1
netgen -batch lvs "$c.lvs.spice $c" "$root/cells/$c/$c.spice $c" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out >netgen.log 2>&1
if grep -q "Final result: Circuits match uniquely" lvs.out && ! grep -q "Property errors were found" lvs.out; then echo "LVS match"; else echo "LVS FAIL (see $d/lvs.out)"; grep -A3 "Final result\|mismatch" lvs.out | head; fi
