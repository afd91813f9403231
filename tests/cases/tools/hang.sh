#!/bin/sh
# Stand-in tool that never ends, counting its starts in the file $1
echo start >> "$1"
while :; do
    sleep 1
done
