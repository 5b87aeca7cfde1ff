#!/bin/sh
# Run a command holding one of two slots: a whole-macro ngspice session takes about 6 GB, and
# make -j on a machine with many cores would otherwise start four of them at once (24 GB).
#   sh tcl/bigjob.sh CMD ARGS...
mkdir -p build
while :; do
    for s in 0 1; do
        flock -n -E 99 "build/.bigjob.$s" "$@"
        rc=$?
        [ $rc -ne 99 ] && exit $rc
    done
    sleep 5
done
