set ngbehavior=hsa
set num_threads=1
