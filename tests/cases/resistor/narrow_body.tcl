drc off
load narrow_body -silent
box 0um 0um 1.41um 0.34um
paint xhrpoly
box 0um -2.16um 1.41um 0um
paint xpc
box 0um 0.34um 1.41um 2.5um
paint xpc
save narrow_body
quit -noprompt
