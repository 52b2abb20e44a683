#!/bin/bash
# ----------------------------------------------------------------------------------------------
# make_sndr_patches.sh   SNDR script faults: build and check the patches
# ----------------------------------------------------------------------------------------------
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
cd "$work"
HEAD1="Deliberate test bug: a planted fault for the SNDR script's tests, never applied to the product."
mk() {
  rm -rf a b; mkdir -p a/bomaz b/bomaz
  cp $root/bomaz/sndr.py a/bomaz/sndr.py; cp a/bomaz/sndr.py b/bomaz/sndr.py
  python3 -c "$2" b/bomaz/sndr.py
  { printf '%s\n' "$HEAD1" "$3" ""; diff -u --label a/bomaz/sndr.py --label b/bomaz/sndr.py a/bomaz/sndr.py b/bomaz/sndr.py || true; } > $root/tests/faults/$1.patch
  rm -rf a b
}
mk sndr_factor2 '
import sys; p=sys.argv[1]; s=open(p).read()
old="sndr_db      = float(10 * np.log10(signal / noise))"; assert s.count(old)==1
open(p,"w").write(s.replace(old,"sndr_db      = float(20 * np.log10(signal / noise))"))' \
"The SNDR takes 20 log10 of a power ratio, which doubles it in dB."
mk sndr_polarity '
import sys; p=sys.argv[1]; s=open(p).read()
old="        return 2.0 * b - 1.0\n"; assert s.count(old)==1
open(p,"w").write(s.replace(old,"        return 1.0 - 2.0 * b\n"))' \
"0/1 bits are mapped the wrong way round (1 to -FS), which swaps the bitstream's polarity."
mk sndr_truncated '
import sys; p=sys.argv[1]; s=open(p).read()
i=s.index("    if band_bins(n, fs, band_hz) < min_bins:\n"); j=s.index("\n\n\n", i)
open(p,"w").write(s[:i].rstrip("\n")+s[j:])' \
"The truncated-record check is left out, so a record one sample short still gives figures."

check() {
  rm -rf copy
  rsync -a --exclude /build/ --exclude .git/ --exclude __pycache__ --exclude .pytest_cache $root/ copy/
  (cd copy
   if [ -n "$1" ]; then patch -p1 < tests/faults/$1.patch; fi
   python3 -m pytest -q tests/test_sndr.py > ../run_${1:-clean}.log 2>&1; echo "${1:-clean} rc=$?") || true
}
check
for f in sndr_factor2 sndr_polarity sndr_truncated; do check $f; done
