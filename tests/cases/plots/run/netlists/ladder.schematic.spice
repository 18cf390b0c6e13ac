* name only: the plots take the view of each cell from the file names of a run
