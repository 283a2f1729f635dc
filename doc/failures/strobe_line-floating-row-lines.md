# strobe_line: floating row lines made the delay fall at a row carry

In the second cut each row line was driven only while its row was reached and floated otherwise. In a private typical-corner run of the strobe_delay deck, the delay fell from 1863 ps at code 7 to 1550 ps at code 8. A floating line in an empty row joins every plate whose column switch is on, and the channels of those switches load the chain. The row lines are now driven low in empty rows, and the same run then rose at every code.
