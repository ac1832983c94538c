file delete -force build
