Jurtick loop on transistors at N = 16 for the agree bench
* The script puts the corner's header and cells, spice/mdll.sp, agree_drive.inc,
* the stepped reference and the run's control after this line.
