Design notes
============
