#!/bin/sh
# Stand-in tool that hangs on its first start and ends on the next one.
# The first start leaves a child on the output pipes, as yosys-abc does.

# End at once when the marker from the first start is there
if [ -e "$1" ]; then
    echo "second start, COLUMNS=$COLUMNS"
    exit 0
fi
touch "$1"

# Leave a child that holds stdout and stderr
(while :; do sleep 1; done) &
echo $! > "$1.child"
while :; do
    sleep 1
done
