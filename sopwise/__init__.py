# sopwise, a compute-in-memory column sizer for SKY130
