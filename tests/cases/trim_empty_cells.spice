* cells file that holds no block
