# seconds from the newest built file; the build was redone after this report
report = -60
values = -61
