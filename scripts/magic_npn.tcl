# Magic's own npn13G2, for the kit DRC probe
load magic_npn -silent
box 0 0 0 0
magic::gencell sg13g2::npn13g2 q1 nx 1
select top cell
gds write build/probe/magic_npn.gds
quit -noprompt
