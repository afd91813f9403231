#!/bin/sh
# Stand-in tool that never ends, writing each start and its process id to the file $1
echo "start $$" >> "$1"
while :; do
    sleep 1
done
